rawmix conversion gain at one code, for the trim search and the static code runs

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}
.param code = 15

* A code step at code_at and a 1 ns supply edge at supply_at, both beyond the run unless set
.param code_next = 15
.param code_at = 1
.param vdd_next = 2.5
.param supply_at = 1
.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}

Vsup vcc 0 pwl(0 {vdd} {supply_at} {vdd} {supply_at + 1n} {vdd_next})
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

* code pins at the supply's level
Vb3 bit3 0 pwl(0 {bit(code, 8)} {code_at} {bit(code, 8)} {code_at + 100p} {bit(code_next, 8)})
Vb2 bit2 0 pwl(0 {bit(code, 4)} {code_at} {bit(code, 4)} {code_at + 100p} {bit(code_next, 4)})
Vb1 bit1 0 pwl(0 {bit(code, 2)} {code_at} {bit(code, 2)} {code_at + 100p} {bit(code_next, 2)})
Vb0 bit0 0 pwl(0 {bit(code, 1)} {code_at} {bit(code, 1)} {code_at + 100p} {bit(code_next, 1)})
Bc3 c3src 0 v = v(vcc) * v(bit3)
Bc2 c2src 0 v = v(vcc) * v(bit2)
Bc1 c1src 0 v = v(vcc) * v(bit1)
Bc0 c0src 0 v = v(vcc) * v(bit0)
Rc3 c3src code3 500
Rc2 c2src code2 500
Rc1 c1src code1 500
Rc0 c0src code0 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0) v(vcc)

.param stop = 7.5n
.param save_from = 0
.param max_step = 0.4p
.csparam stop = {stop}
.csparam save_from = {save_from}
.csparam max_step = {max_step}

.control
set num_threads=1
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option method=trap
tran $&max_step $&stop $&save_from
let vtail_start_v = v(xfe.vtail)[0]
print vtail_start_v
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let vsup = v(vcc)
set wr_singlescale
set wr_vecnames
wrdata trim.txt vif vsrc code3 code2 code1 code0 vsup

.include ../build/probe/rawmix_fe.ctl
rusage totiter traniter tranpoints trantime
.endc

.end
