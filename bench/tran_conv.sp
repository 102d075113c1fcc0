rawmix conversion gain at full code, then code 0

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save

* Open-circuit amplitudes for -40 dBm RF and 0 dBm LO available from 50 ohm
.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

* Largest time step, tolerances, integration method and start of the saved data
.param max_step = 0.4p
.param truncation = 7
.param relative = 1e-3
.param gear = 0
.param save_from = 3.5n
.csparam max_step = {max_step}
.csparam truncation = {truncation}
.csparam relative = {relative}
.csparam gear = {gear}
.csparam save_from = {save_from}

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

* RF and LO through 50 ohm
Vrf rfsrc 0 dc 0 sin(0 {rf_open} 94.1G)
Rrf rfsrc rfin 50
Vlo losrc 0 dc 0 sin(0 {lo_open} 94G)
Rlo losrc loin 50

* IF load
Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

* pd low, code 15 until 14 ns, then code 0
Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 pwl(0 {vdd} 14n {vdd} 14.1n 0)
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(ifp) v(ifn) v(rfsrc) v(code3) v(code2) v(code1) v(code0) v(vcc) i(vsup) v(xfe.lop_core) v(xfe.lon_core)

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* Gear damps the 94 GHz tanks by about 0.6 dB at a 0.4 ps step, trapezoidal integration does not
option trtol=$&truncation reltol=$&relative method=trap
if gear > 0
option method=gear
end
tran 0.4p 17n $&save_from $&max_step
let vif = v(ifp) - v(ifn)
let vsrc = v(rfsrc)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata conv.txt vif vsrc code3 code2 code1 code0

let supply_power = -v(vcc) * i(vsup)
meas tran power_w avg supply_power from=4n to=14n
let power_mw = power_w * 1e3
print power_mw

let vlo = v(xfe.lop_core) - v(xfe.lon_core)
meas tran lo_swing_vpp pp vlo from=4n to=14n

.include ../build/probe/rawmix_fe.ctl
rusage totiter traniter tranpoints trantime
.endc

.end
