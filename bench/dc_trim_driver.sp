trim_driver: steering levels and each slice's current split, code pins swept from 0 to vcc

vcc vcc 0 {vdd}
vpd pd 0 0
xbias vcc 0 pd ilna ilo iif vtail vrf vquad von voff bias_ptat

* bias outputs into mirror inputs as in the front end
.subckt mirror_in in
xq in in e 0 npn13G2 Nx=1
xr e 0 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
.ends
xlna_in ilna mirror_in
xlo_in ilo mirror_in
xif_in iif mirror_in

* code pins at CMOS levels through 500 ohm, the 8-unit slice's and the 1-unit slice's on their own sources
vcode code 0 0
vcode3 code_msb 0 0
vcode0 code_lsb 0 0
rc3 code_msb code3 500
rc2 code code2 500
rc1 code code1 500
rc0 code_lsb code0 500

xtrim0 vcc 0 code0 steer0 von voff trim_driver
xtrim1 vcc 0 code1 steer1 von voff trim_driver
xtrim2 vcc 0 code2 steer2 von voff trim_driver
xtrim3 vcc 0 code3 steer3 von voff trim_driver

* RF and LO bases fed from their levels through the LNA's and the LO buffer's bias resistors
xrrfp vrf rfp 0 rppd w=1u l=7.47u m=1 b=0
xrrfm vrf rfm 0 rppd w=1u l=7.47u m=1 b=0
xrlop vquad lop 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xrlon vquad lon 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0

* the core's 15 units and dummy on the shared loads
xu0 ifmp ifmn rfp rfm lop lon vtail steer0 0 mixer_unit
xu1 ifmp ifmn rfp rfm lop lon vtail steer1 0 mixer_unit
xu1b ifmp ifmn rfp rfm lop lon vtail steer1 0 mixer_unit
xu2 ifmp ifmn rfp rfm lop lon vtail steer2 0 mixer_unit
xu2b ifmp ifmn rfp rfm lop lon vtail steer2 0 mixer_unit
xu2c ifmp ifmn rfp rfm lop lon vtail steer2 0 mixer_unit
xu2d ifmp ifmn rfp rfm lop lon vtail steer2 0 mixer_unit
xu3 ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3b ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3c ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3d ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3e ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3f ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3g ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xu3h ifmp ifmn rfp rfm lop lon vtail steer3 0 mixer_unit
xdummy vcc vcc vrf vrf vquad vquad 0 vrf 0 mixer_unit
xloadp vcc ifmp 0 rppd w=30e-6 l=2.85e-6 m=1 b=0
xloadn vcc ifmn 0 rppd w=30e-6 l=2.85e-6 m=1 b=0

.nodeset v(xbias.ztat)={vdd-1.3} v(xbias.ptat)={vdd-1.15} v(xbias.core_a)=0.89 v(xbias.core_b)=0.89
.options reltol=1e-4 rshunt=1e12
.csparam vdd_v = {vdd}

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( v(vcc) v(rfp) v(von) v(voff) v(steer0) v(steer1) v(steer2) v(steer3) v(xu0.tail) v(xu0.rf_emitter_p) v(xu0.rf_emitter_n) v(xu0.bypass_emitter_p) v(xu0.bypass_emitter_n) v(xu0.quad_p) v(xu0.quad_n) v(xu1.tail) v(xu1.rf_emitter_p) v(xu1.rf_emitter_n) v(xu1.bypass_emitter_p) v(xu1.bypass_emitter_n) v(xu1.quad_p) v(xu1.quad_n) v(xu2.tail) v(xu2.rf_emitter_p) v(xu2.rf_emitter_n) v(xu2.bypass_emitter_p) v(xu2.bypass_emitter_n) v(xu2.quad_p) v(xu2.quad_n) v(xu3.tail) v(xu3.rf_emitter_p) v(xu3.rf_emitter_n) v(xu3.bypass_emitter_p) v(xu3.bypass_emitter_n) v(xu3.quad_p) v(xu3.quad_n) )

* code3 swept with the other pins low, then high: code 0 starts the first sweep and full code ends the second
dc vcode3 0 $&vdd_v 0.0125
wrdata trim_low.txt v(code_msb) $nodes
alter vcode0 dc = $&vdd_v
alter vcode dc = $&vdd_v
dc vcode3 0 $&vdd_v 0.0125
wrdata trim_high.txt v(code_msb) $nodes

* code0 swept with the other pins high: code 14 starts it, where voff carries one unit's bases and sits highest
alter vcode3 dc = $&vdd_v
dc vcode0 0 $&vdd_v 0.0125
wrdata trim_light.txt v(code_lsb) v(code_msb) $nodes
rusage totiter traniter tranpoints trantime
.endc
.end
