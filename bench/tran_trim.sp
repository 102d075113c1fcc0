rawmix conversion gain at one code, for the trim search and the static code runs

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}
.param code = 15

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

* code pins held at the bits of code
Vc3 c3src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc2 c2src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc1 c1src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc0 c0src 0 {vdd * (code - 2 * floor(code / 2))}
Rc3 c3src code3 500
Rc2 c2src code2 500
Rc1 c1src code1 500
Rc0 c0src code0 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0)

.param stop = 7.5n
.csparam stop = {stop}

.control
set num_threads=1
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option method=trap
tran 0.4p $&stop 2.5n
let vtail_start_v = v(xfe.vtail)[0]
print vtail_start_v
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata trim.txt vif vsrc code3 code2 code1 code0

.include ../build/probe/rawmix_fe.ctl
rusage totiter traniter tranpoints trantime
.endc

.end
