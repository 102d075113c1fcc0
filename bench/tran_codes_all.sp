rawmix conversion gain at eight codes stepped in one run, 0 to 7 or 8 to 15

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

* code3 for the run, and the step control
.param upper = 0
.param max_step = 0.8p
.param truncation = 20

* 3 ns to settle, then each code for 4.6 ns: 1.5 ns after the step, a 3 ns fit and the smoothing's half LO period
.param settle = 3n
.param slot = 4.6n
.param edge = 100p
.param stop = {8 * slot + settle}
.csparam max_step = {max_step}
.csparam truncation = {truncation}
.csparam settle = {settle}
.csparam stop = {stop}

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

* code pins, counting up from 8 * upper
Vc0 c0src 0 pulse(0 {vdd} {settle + slot} {edge} {edge} {slot - edge} {2 * slot})
Vc1 c1src 0 pulse(0 {vdd} {settle + 2 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
Vc2 c2src 0 pulse(0 {vdd} {settle + 4 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
Vc3 c3src 0 {vdd * upper}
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
