* rawmix front end

.subckt rawmix_fe vcc gnd rfin loin ifp ifn pd code3 code2 code1 code0

* input pad
XCpad rfin gnd cparasitic c=30f

* bias
Xbias vcc gnd pd ilna ilo iif vtail vrf vquad von voff bias_ptat

* signal path
Xlna vcc gnd rfin rfp rfm vrf ilna lna
Xlo vcc gnd loin lop lon vquad ilo lo_buffer
Xcore vcc gnd rfp rfm lop lon ifmp ifmn vtail steer0 steer1 steer2 steer3 vrf vquad mixer_core
Xif vcc gnd ifmp ifmn ifp ifn iif if_amp

* trim decode
Xtrim0 vcc gnd code0 steer0 von voff trim_driver
Xtrim1 vcc gnd code1 steer1 von voff trim_driver
Xtrim2 vcc gnd code2 steer2 von voff trim_driver
Xtrim3 vcc gnd code3 steer3 von voff trim_driver

* Wire loads of the array, estimated for a 4 x 4 array at about 25 um pitch until the core is extracted.
* The LO lines carry theirs inside lo_buffer.
XCwrf rfp gnd cparasitic c=20f
XCwifp ifmp gnd cparasitic c=30f
XCwifn ifmn gnd cparasitic c=30f
XCws0 steer0 gnd cparasitic c=5f
XCws1 steer1 gnd cparasitic c=8f
XCws2 steer2 gnd cparasitic c=12f
XCws3 steer3 gnd cparasitic c=20f
XCwtail vtail gnd cparasitic c=25f

.ends rawmix_fe
