rawmix conversion gain at every code, 0 to 15 in one run

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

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

* 3 ns to settle, then each code for 4.6 ns: 1.5 ns after the step, a 3 ns fit and the smoothing's half LO period
Vc0 c0src 0 pulse(0 {vdd} 7.6n 100p 100p 4.5n 9.2n)
Vc1 c1src 0 pulse(0 {vdd} 12.2n 100p 100p 9.1n 18.4n)
Vc2 c2src 0 pulse(0 {vdd} 21.4n 100p 100p 18.3n 36.8n)
Vc3 c3src 0 pulse(0 {vdd} 39.8n 100p 100p 36.7n 73.6n)
Rc0 c0src code0 500
Rc1 c1src code1 500
Rc2 c2src code2 500
Rc3 c3src code3 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0)

.control
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option klu method=trap
tran 0.4p 76.7n 3n
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt vif vsrc code3 code2 code1 code0
rusage totiter traniter tranpoints trantime
.endc

.end
