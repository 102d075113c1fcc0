rawmix mixer core at full code, LO from the LO buffer, IF amplifier as load

.include ../netlist/mixer_core.spice

.param rf_open = {sqrt(8 * 50 * 1e-7)}
.param lo_open = {sqrt(8 * 50 * 1e-3)}

Vsup vcc 0 {vdd}
Vpd pd 0 0
Xbias vcc 0 pd ilna ilo iif vtail vrf vquad von voff bias_ptat
Xlo vcc 0 loin lop lon vquad ilo lo_buffer
Xcore vcc 0 rfp rfm lop lon ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad mixer_core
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

.save v(ifmp) v(ifmn) v(rfp) v(rfm)

.control
tran 0.4p 14.1n 3.5n
let vif = v(ifmp) - v(ifmn)
let vrf = v(rfp) - v(rfm)
set wr_singlescale
set wr_vecnames
wrdata core.txt vif vrf
.endc

.end
