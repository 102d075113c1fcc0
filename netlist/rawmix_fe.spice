* rawmix front end

.include feed.spice

.subckt rawmix_fe vcc gnd rfin loin ifp ifn pd code3 code2 code1 code0

* input pad
XCpad rfin gnd cparasitic c=30f

* bias
Xbias vcc gnd pd ilna ilo iif vtail vrf vquad von voff bias_ptat

* signal path
Xlna vcc gnd rfin rfp rfm vrf ilna lna
Xlo vcc gnd loin lop lon vquad ilo lo_buffer
Xcore vcc gnd rfp_core rfm_core lop_core lon_core ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad mixer_core
Xif vcc gnd ifmp ifmn ifp ifn iif if_amp

* trim decode
Xtrim0 vcc gnd code0 steer0 von voff trim_driver
Xtrim1 vcc gnd code1 steer1 von voff trim_driver
Xtrim2 vcc gnd code2 steer2 von voff trim_driver
Xtrim3 vcc gnd code3 steer3 von voff trim_driver

* The core's LO and RF trees, which its extraction holds as capacitance only (layout/feeds.py)
Xfeed_lop lop lop_core feed l=13.5p r=0.364
Xfeed_lon lon lon_core feed l=13.4p r=0.371
Xfeed_rfp rfp rfp_core feed l=13.4p r=0.373
Xfeed_rfm rfm rfm_core feed l=13.4p r=0.379

* Route from the LNA to the core's edge, estimated; the LO route is in lo_buffer
XCwrf rfp gnd cparasitic c=20f

.ends rawmix_fe
