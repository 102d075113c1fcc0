rawmix conversion gain at full code split at the core's RF input, its IF loads and the IF outputs

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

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

* pd low, code 15
Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

* unit r2c1 of the drawn core
.save v(rfsrc) v(xfe.rfp_core) v(xfe.rfm_core) v(xfe.lop_core) v(xfe.lon_core) v(xfe.ifmp) v(xfe.ifmn)
.save v(xfe.xcore.xr2c1_quad_p) v(xfe.xcore.xr2c1_quad_n) v(xfe.xcore.xr2c1_rf_emitter_p)
.save v(xfe.xcore.xr2c1_tail) v(xfe.xcore.xr2c1_tail_emitter)
.save @q.xfe.xcore.xr2c1_xq6.qnpn13g2[ic] @q.xfe.xcore.xr2c1_xq1.qnpn13g2[ic]

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* Same integration as bench conv, read over the same IF period (4 to 14 ns)
option trtol=7 reltol=1e-3 method=trap
tran 0.4p 14n 4n 0.4p
linearize

let w_if = 2*pi*100e6
let w_rf = 2*pi*94.1e9
let source = v(rfsrc)
let rf_core = v(xfe.rfp_core) - v(xfe.rfm_core)
let if_load = v(xfe.ifmp) - v(xfe.ifmn)
let if_out = v(ifp) - v(ifn)

* tone amplitudes over the whole IF period
let source_c = 2*mean(source*cos(w_rf*time))
let source_s = 2*mean(source*sin(w_rf*time))
let rf_core_c = 2*mean(rf_core*cos(w_rf*time))
let rf_core_s = 2*mean(rf_core*sin(w_rf*time))
let if_load_c = 2*mean(if_load*cos(w_if*time))
let if_load_s = 2*mean(if_load*sin(w_if*time))
let if_out_c = 2*mean(if_out*cos(w_if*time))
let if_out_s = 2*mean(if_out*sin(w_if*time))
let source_amp = sqrt(source_c^2 + source_s^2)
let rf_core_amp = sqrt(rf_core_c^2 + rf_core_s^2)
let if_load_amp = sqrt(if_load_c^2 + if_load_s^2)
let if_out_amp = sqrt(if_out_c^2 + if_out_s^2)

let lna_db = db(rf_core_amp/source_amp)
let core_db = db(if_load_amp/rf_core_amp)
let if_amp_db = db(if_out_amp/if_load_amp)
let chain_db = db(if_out_amp/source_amp)
print lna_db core_db if_amp_db chain_db

let vlo = v(xfe.lop_core) - v(xfe.lon_core)
let lo_swing_vpp = vecmax(vlo) - vecmin(vlo)
print lo_swing_vpp

* unit r2c1: quad Q6, RF device Q1 and the tail
let ifm_dc_v = mean(v(xfe.ifmp))
let quad_vce = v(xfe.ifmp) - v(xfe.xcore.xr2c1_quad_p)
let quad_vbc = v(xfe.lop_core) - v(xfe.ifmp)
let quad_vce_min_v = vecmin(quad_vce)
let quad_vce_mean_v = mean(quad_vce)
let quad_vbc_max_v = vecmax(quad_vbc)
let quad_ic_mean_ma = 1e3*mean(@q.xfe.xcore.xr2c1_xq6.qnpn13g2[ic])
let rf_vce = v(xfe.xcore.xr2c1_quad_p) - v(xfe.xcore.xr2c1_rf_emitter_p)
let rf_vbc = v(xfe.rfp_core) - v(xfe.xcore.xr2c1_quad_p)
let rf_vce_min_v = vecmin(rf_vce)
let rf_vbc_max_v = vecmax(rf_vbc)
let rf_ic_mean_ma = 1e3*mean(@q.xfe.xcore.xr2c1_xq1.qnpn13g2[ic])
let tail_vce_mean_v = mean(v(xfe.xcore.xr2c1_tail) - v(xfe.xcore.xr2c1_tail_emitter))
print ifm_dc_v quad_vce_min_v quad_vce_mean_v quad_vbc_max_v quad_ic_mean_ma
print rf_vce_min_v rf_vbc_max_v rf_ic_mean_ma tail_vce_mean_v

.include ../build/probe/rawmix_fe.ctl
.include ../build/probe/rawmix_fe_devices.ctl
rusage totiter traniter tranpoints trantime
.endc

.end
