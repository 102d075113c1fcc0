* rawmix front end

* Feed line of the drawn core: series inductance and metal resistance
.subckt feed near far l=13.5p r=0.28
L1 near mid {l}
R1 mid far {r}
.ends feed

.subckt rawmix_fe vcc gnd rfin loin ifp ifn pd code3 code2 code1 code0

* input pad
XCpad rfin gnd cparasitic c=30f

* bias
Xbias vcc gnd pd ilna ilo iif vtail vrf vquad von voff bias_ptat

* signal path
Xlna vcc gnd rfin rfp rfm vrf ilna lna
Xlo vcc gnd loin lop lon vquad ilo lo_buffer
Xcore vcc gnd rfp_core rfm_core lop_core lon_core ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad mixer_core

* The core's LO and RF trees, four rows in parallel from its edge to every unit, which the capacitance-only
* extraction leaves out (layout/feeds.py, typical metal)
Xfeed_lop lop lop_core feed l=13.5p r=0.279
Xfeed_lon lon lon_core feed l=13.4p r=0.276
Xfeed_rfp rfp rfp_core feed l=13.5p r=0.286
Xfeed_rfm rfm rfm_core feed l=13.4p r=0.278
Xif vcc gnd ifmp ifmn ifp ifn iif if_amp

* trim decode
Xtrim0 vcc gnd code0 steer0 von voff trim_driver
Xtrim1 vcc gnd code1 steer1 von voff trim_driver
Xtrim2 vcc gnd code2 steer2 von voff trim_driver
Xtrim3 vcc gnd code3 steer3 von voff trim_driver

.ends rawmix_fe
