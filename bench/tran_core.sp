rawmix mixer core at full code, LO from the LO buffer through the core's trees, IF amplifier as load

.include ../netlist/mixer_core.spice

.include ../netlist/feed.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

Vsup vcc 0 {vdd}
Vpd pd 0 0
Xbias vcc 0 pd ilna ilo iif vtail vrf vquad von voff bias_ptat
Xlo vcc 0 loin lop lon vquad ilo lo_buffer
Xcore vcc 0 rfp_core rfm_core lop_core lon_core ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad mixer_core
Xfeed_lop lop lop_core feed l=13.5p r=0.364
Xfeed_lon lon lon_core feed l=13.4p r=0.371
Xfeed_rfp rfp rfp_core feed l=13.4p r=0.373
Xfeed_rfm rfm rfm_core feed l=13.4p r=0.379
Xif vcc 0 ifmp ifmn ifp ifn iif if_amp

* The LNA's reference current into about its diode's level
Rlna_load ilna 0 8k

* Full code from the trim drivers
Vcode code 0 {vdd}
Xtrim0 vcc 0 code steer0 von voff trim_driver
Xtrim1 vcc 0 code steer1 von voff trim_driver
Xtrim2 vcc 0 code steer2 von voff trim_driver
Xtrim3 vcc 0 code steer3 von voff trim_driver

* RF at the RF pairs' bases through 50 ohm, on the vrf level; the minus bases sit on vrf as in the LNA
Vrf rfsrc vrf dc 0 sin(0 {rf_open} 94.1G)
Rrf rfsrc rfp 50
Rrfm vrf rfm 50

* LO through 50 ohm
Vlo losrc 0 dc 0 sin(0 {lo_open} 94G)
Rlo losrc loin 50

* IF load
Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

.save v(ifmp) v(ifmn) v(rfp_core) v(rfm_core) v(lop_core) v(lon_core)

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* Trapezoidal integration: Gear damps the 94 GHz tanks at this step
option method=trap
tran 0.4p 14.1n 3.5n
let vif = v(ifmp) - v(ifmn)
let vrf = v(rfp_core) - v(rfm_core)
set wr_singlescale
set wr_vecnames
wrdata core.txt vif vrf
let vlo = v(lop_core) - v(lon_core)
meas tran lo_swing_vpp pp vlo from=4.1n to=14.1n
rusage totiter traniter tranpoints trantime
.endc

.end
