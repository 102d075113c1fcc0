rawmix LO swing at the quad bases, whole front end with the RF port terminated

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

.param lo_open = {sqrt(8 * 50 * 1e-3)}

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

Rrf rfin 0 50
Vlo losrc 0 dc 0 sin(0 {lo_open} 94G)
Rlo losrc loin 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(xfe.lop_core) v(xfe.lon_core) @q.xfe.xlo.xq2.qnpn13g2[ic]
.save v(xfe.xlo.collector_p) v(xfe.xlo.collector_n) v(xfe.xlo.pair_tail)

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option method=trap
tran 0.4p 3n 1.5n
let vlo = v(xfe.lop_core) - v(xfe.lon_core)
meas tran lo_swing_vpp pp vlo from=1.5n to=3n
let lo_tail = @q.xfe.xlo.xq2.qnpn13g2[ic] * 1e3
meas tran lo_tail_ma avg lo_tail from=1.5n to=3n

* LO pair, highest VCE of each side
let vce_p = v(xfe.xlo.collector_p) - v(xfe.xlo.pair_tail)
let vce_n = v(xfe.xlo.collector_n) - v(xfe.xlo.pair_tail)
meas tran lo_vce_p_v max vce_p from=1.5n to=3n
meas tran lo_vce_n_v max vce_n from=1.5n to=3n
.endc

.end
