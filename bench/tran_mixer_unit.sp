* mixer_unit on and off, conversion and feedthrough at 94 GHz LO, 100 MHz IF

.param vrf=1.45 vquad=2.15 von=1.25 voff=1.65 flo=94e9 fif=100e6
.param lo_amp=0.22 rf_amp=0.02 itail=1m
.csparam flo={flo} fif={fif}

vcc vcc 0 {vdd}

* bias levels
vrf rfm 0 {vrf}
vquad vquad 0 {vquad}
von steer_on 0 {von}
voff steer_off 0 {voff}

* tail replica, 1.0 mA in a unit tail, buffered so the unit bases do not rob it
iref vcc replica {itail}
xreplica replica replica replica_emitter 0 npn13G2 Nx=1
xrreplica replica_emitter 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
evtail vtail 0 replica 0 1

* LO, differential through 50 ohm per side
* lo_amp gives about 0.69 V peak to peak at the quad bases, the LO buffer's swing at the typical corner
vlop lop_source 0 dc {vquad} sin({vquad} {lo_amp} {flo})
vlon lon_source 0 dc {vquad} sin({vquad} {-lo_amp} {flo})
rlop lop_source lop 50
rlon lon_source lon 50

* unit converting, RF single-ended at rfp
vrfon rf_on_source 0 dc {vrf} sin({vrf} {rf_amp} {flo+fif})
rrfon rf_on_source rf_on 50
xon if_on_p if_on_n rf_on rfm lop lon vtail steer_on 0 mixer_unit
vsense_on_p load_on_p if_on_p 0
vsense_on_n load_on_n if_on_n 0
xload_on_p vcc load_on_p 0 rppd w=30e-6 l=2.85e-6 m=1 b=0
xload_on_n vcc load_on_n 0 rppd w=30e-6 l=2.85e-6 m=1 b=0

* unit steered off, same drive
vrfoff rf_off_source 0 dc {vrf} sin({vrf} {rf_amp} {flo+fif})
rrfoff rf_off_source rf_off 50
xoff if_off_p if_off_n rf_off rfm lop lon vtail steer_off 0 mixer_unit
vsense_off_p load_off_p if_off_p 0
vsense_off_n load_off_n if_off_n 0
xload_off_p vcc load_off_p 0 rppd w=30e-6 l=2.85e-6 m=1 b=0
xload_off_n vcc load_off_n 0 rppd w=30e-6 l=2.85e-6 m=1 b=0

.control
set num_threads=1
save v(vtail) v(lop) v(lon) v(rf_on) v(rf_off) v(rfm) i(vsense_on_p) i(vsense_on_n) i(vsense_off_p) i(vsense_off_n)

* 2 ns to settle the LO, then one whole 10 ns IF period
tran 0.25p 12n 2n 0.25p
linearize

let w_if = 2*pi*fif
let w_rf = 2*pi*(flo+fif)
let if_on = i(vsense_on_p)-i(vsense_on_n)
let if_off = i(vsense_off_p)-i(vsense_off_n)
let rf_on_diff = v(rf_on)-v(rfm)
let rf_off_diff = v(rf_off)-v(rfm)

* phasors as cosine and sine parts
let if_on_c = 2*mean(if_on*cos(w_if*time))
let if_on_s = 2*mean(if_on*sin(w_if*time))
let if_off_c = 2*mean(if_off*cos(w_if*time))
let if_off_s = 2*mean(if_off*sin(w_if*time))
let rf_on_c = 2*mean(rf_on_diff*cos(w_rf*time))
let rf_on_s = 2*mean(rf_on_diff*sin(w_rf*time))
let rf_off_c = 2*mean(rf_off_diff*cos(w_rf*time))
let rf_off_s = 2*mean(rf_off_diff*sin(w_rf*time))

let conv_on = sqrt(if_on_c^2+if_on_s^2)/sqrt(rf_on_c^2+rf_on_s^2)
let conv_off = sqrt(if_off_c^2+if_off_s^2)/sqrt(rf_off_c^2+rf_off_s^2)
let conv_on_ms = 1000*conv_on
let feedthrough_pct = 100*conv_off/conv_on
let lo_vpp = vecmax(v(lop)-v(lon))-vecmin(v(lop)-v(lon))
let vtail_v = mean(v(vtail))
print conv_on_ms feedthrough_pct lo_vpp vtail_v
.endc

.end
