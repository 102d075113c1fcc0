rawmix conversion gain at code 0, the single slices and full code, each held from its own operating point

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

* Code on the pins, and the step control of bench/tran_codes_stepped.sp
.param code = 15
.param max_step = 0.8p
.param truncation = 20

* Saved from 1.5 ns, so the fit runs from 3 to 6 ns after the operating point
.param settle = 1.5n
.param stop = 6.1n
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

Vc3 c3src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc2 c2src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc1 c1src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc0 c0src 0 {vdd * (code - 2 * floor(code / 2))}
Rc3 c3src code3 500
Rc2 c2src code2 500
Rc1 c1src code1 500
Rc0 c0src code0 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0) v(vcc)

* The analysis starts from a temperature sweep up from 0 C (rawmix/start.py), like the other chain benches
.control
.include ../build/probe/start.ctl
.endc

.control
set num_threads=1
* A code step leaves the IF's DC moving for more than 10 ns, so every code gets an operating point of its own, with
* the sweep's nodesets as its start. alterparam keeps the sample's mismatch, and rusage counts each run alone after
* its reset. A reset drops the options set here, so they follow it.
foreach held 0 1 2 4 8 15
alterparam code = $held
reset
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
wrdata codes_{$held}.txt vif vsrc code3 code2 code1 code0 supply
rusage totiter traniter tranpoints trantime
end
.endc

.end
