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

* Code 0 for 15 ns, then each code for 12 ns (2 ns to settle, one 10 ns IF period read)
Vc0 c0src 0 pulse(0 {vdd} 15n 100p 100p 11.9n 24n)
Vc1 c1src 0 pulse(0 {vdd} 27n 100p 100p 23.9n 48n)
Vc2 c2src 0 pulse(0 {vdd} 51n 100p 100p 47.9n 96n)
Vc3 c3src 0 pulse(0 {vdd} 99n 100p 100p 95.9n 192n)
Rc0 c0src code0 500
Rc1 c1src code1 500
Rc2 c2src code2 500
Rc3 c3src code3 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0)

.control
tran 0.4p 195n 4n
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata codes.txt vif vsrc code3 code2 code1 code0
.endc

.end
