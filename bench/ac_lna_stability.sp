rawmix LNA stability, two-port from rfin with its pad to rfp, loaded by the drawn mixer core's RF input

.include ../netlist/feed.spice

* RF pair, tail and neutralising junctions of one mixer unit, as they load rfp and rfm
.subckt rfpair_replica rfp rfm col vtail gnd
xqp col rfp emitp gnd npn13G2 Nx=1
xqm col rfm emitm gnd npn13G2 Nx=1
xrp emitp tail gnd rppd w=8u l=0.716u b=0 m=1
xrm emitm tail gnd rppd w=8u l=0.716u b=0 m=1
xqt tail vtail emitt gnd npn13G2 Nx=1
xrt emitt gnd gnd rppd w=2u l=0.887u b=0 m=1
xnp col rfp rfp gnd npn13G2 Nx=1
xnm col rfm rfm gnd npn13G2 Nx=1
.ends rfpair_replica

* supplies and bias
vvcc vcc 0 {vdd}
vvrf vrf 0 {1.45 + 0}
vcol col 0 {1.3 + 0}
iln vcc ilna 100u

* unit tail reference, 1 mA through its 150 ohm emitter resistor
itail vcc vtail 1m
xqtail vtail vtail emittail 0 npn13G2 Nx=1
xrtail emittail 0 0 rppd w=2u l=0.886u b=0 m=1

* block, pad and ports
xlna vcc 0 rfin rfp rfm vrf ilna lna
xcpad rfin 0 cparasitic c=30f
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* The bench's own DC block keeps port 2 from pulling rfp off its vrf bias.
cblock port2 rfp 100p

* The drawn core loads rfp through the route, its row feeds and its own wiring (extraction of mixer_core).
xcroute rfp 0 cparasitic c=20f
xfeedp rfp rfp_core feed l=13.4p r=0.373
xfeedm rfm rfm_core feed l=13.4p r=0.379
xcwirep rfp_core 0 cparasitic c=244f
xcwirem rfm_core 0 cparasitic c=234f

* 15 active units
xunit1 rfp_core rfm_core col vtail 0 rfpair_replica
xunit2 rfp_core rfm_core col vtail 0 rfpair_replica
xunit3 rfp_core rfm_core col vtail 0 rfpair_replica
xunit4 rfp_core rfm_core col vtail 0 rfpair_replica
xunit5 rfp_core rfm_core col vtail 0 rfpair_replica
xunit6 rfp_core rfm_core col vtail 0 rfpair_replica
xunit7 rfp_core rfm_core col vtail 0 rfpair_replica
xunit8 rfp_core rfm_core col vtail 0 rfpair_replica
xunit9 rfp_core rfm_core col vtail 0 rfpair_replica
xunit10 rfp_core rfm_core col vtail 0 rfpair_replica
xunit11 rfp_core rfm_core col vtail 0 rfpair_replica
xunit12 rfp_core rfm_core col vtail 0 rfpair_replica
xunit13 rfp_core rfm_core col vtail 0 rfpair_replica
xunit14 rfp_core rfm_core col vtail 0 rfpair_replica
xunit15 rfp_core rfm_core col vtail 0 rfpair_replica

.control
set num_threads=1
sp dec 40 1e9 200e9

* Edwards-Sinsky mu, seen from the load side
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*s11conj) + mag(S_1_2*S_2_1))
let mumin = vecmin(mu)
echo mu_min = $&mumin
.endc

.end
