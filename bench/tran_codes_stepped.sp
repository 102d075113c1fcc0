rawmix conversion gain at code 0, the single slices and full code, stepped in one run

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

* Codes in their order, how many of them run, and the step control
.param s0 = 0
.param s1 = 1
.param s2 = 2
.param s3 = 4
.param s4 = 8
.param s5 = 15
.param slots = 6
.param max_step = 0.8p
.param truncation = 20

* 3 ns to settle, then each code for 4.6 ns: 1.5 ns after the step, a 3 ns fit and the smoothing's half LO period
.param settle = 3n
.param slot = 4.6n
.param edge = 100p
.param t1 = {slot + settle}
.param t2 = {slot * 2 + settle}
.param t3 = {slot * 3 + settle}
.param t4 = {slot * 4 + settle}
.param t5 = {slot * 5 + settle}
.param stop = {slots * slot + settle}
.csparam max_step = {max_step}
.csparam truncation = {truncation}
.csparam settle = {settle}
.csparam stop = {stop}

.func bit0(code) {code - 2 * floor(code / 2)}
.func bit1(code) {floor(code / 2) - 2 * floor(code / 4)}
.func bit2(code) {floor(code / 4) - 2 * floor(code / 8)}
.func bit3(code) {floor(code / 8) - 2 * floor(code / 16)}

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

Vrf rfsrc 0 dc 0 sin(0 {rf_open} 94.1G)
Rrf rfsrc rfin 50
Vlo losrc 0 dc 0 sin(0 {lo_open} 94G)
Rlo losrc loin 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

Vpd pdsrc 0 0
Rpd pdsrc pd 500

* code pins
Vc0 c0src 0 pwl(0 {vdd * bit0(s0)} {t1} {vdd * bit0(s0)} {t1 + edge} {vdd * bit0(s1)} {t2} {vdd * bit0(s1)}
+ {t2 + edge} {vdd * bit0(s2)} {t3} {vdd * bit0(s2)} {t3 + edge} {vdd * bit0(s3)} {t4} {vdd * bit0(s3)}
+ {t4 + edge} {vdd * bit0(s4)} {t5} {vdd * bit0(s4)} {t5 + edge} {vdd * bit0(s5)})
Vc1 c1src 0 pwl(0 {vdd * bit1(s0)} {t1} {vdd * bit1(s0)} {t1 + edge} {vdd * bit1(s1)} {t2} {vdd * bit1(s1)}
+ {t2 + edge} {vdd * bit1(s2)} {t3} {vdd * bit1(s2)} {t3 + edge} {vdd * bit1(s3)} {t4} {vdd * bit1(s3)}
+ {t4 + edge} {vdd * bit1(s4)} {t5} {vdd * bit1(s4)} {t5 + edge} {vdd * bit1(s5)})
Vc2 c2src 0 pwl(0 {vdd * bit2(s0)} {t1} {vdd * bit2(s0)} {t1 + edge} {vdd * bit2(s1)} {t2} {vdd * bit2(s1)}
+ {t2 + edge} {vdd * bit2(s2)} {t3} {vdd * bit2(s2)} {t3 + edge} {vdd * bit2(s3)} {t4} {vdd * bit2(s3)}
+ {t4 + edge} {vdd * bit2(s4)} {t5} {vdd * bit2(s4)} {t5 + edge} {vdd * bit2(s5)})
Vc3 c3src 0 pwl(0 {vdd * bit3(s0)} {t1} {vdd * bit3(s0)} {t1 + edge} {vdd * bit3(s1)} {t2} {vdd * bit3(s1)}
+ {t2 + edge} {vdd * bit3(s2)} {t3} {vdd * bit3(s2)} {t3 + edge} {vdd * bit3(s3)} {t4} {vdd * bit3(s3)}
+ {t4 + edge} {vdd * bit3(s4)} {t5} {vdd * bit3(s4)} {t5 + edge} {vdd * bit3(s5)})
Rc0 c0src code0 500
Rc1 c1src code1 500
Rc2 c2src code2 500
Rc3 c3src code3 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0) v(vcc)

* The analysis starts from a temperature sweep up from 0 C (rawmix/start.py), like the other chain benches
.control
.include ../build/probe/start.ctl
.endc

.control
set num_threads=1
* Trapezoidal integration, since Gear damps the 94 GHz tanks. trtol 20 keeps every step at the cap: where the error
* control shortened some steps, the tanks' warp changed from code to code and moved a built step by 0.2 dB. The
* solver stays Sparse because KLU's operating point failed at code 1 at tt.
option method=trap trtol=$&truncation
tran $&max_step $&stop $&settle $&max_step
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let supply = v(vcc)
set wr_singlescale
set wr_vecnames
wrdata codes.txt vif vsrc code3 code2 code1 code0 supply
rusage totiter traniter tranpoints trantime
.endc

.end
