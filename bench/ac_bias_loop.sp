bias_ptat loop gain by Middlebrook double injection at the amplifier output

vcc vcc 0 {vdd}
vpd pd 0 0
xbias vcc 0 pd ilna ilo iif vtail vrf vquad von voff bias_ptat

* loads as in the front end
.subckt mirror_in in
xq in in e 0 npn13G2 Nx=1
xr e 0 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
.ends
xlna ilna mirror_in
xlo ilo mirror_in
xif iif mirror_in
rtails vtail 0 17k
rrf vrf 0 24k
rquad vquad 0 36k
roff voff 0 55k

* Rbreak (ota_out to ztat) is opened by alter below; vz takes its place, iz feeds the ztat side
vz xbias.ztat xbias.ota_out dc 0 ac 1
iz 0 xbias.ztat dc 0 ac 0
.nodeset v(xbias.ztat)={vdd-1.3} v(xbias.ptat)={vdd-1.15} v(xbias.core_a)=0.89 v(xbias.core_b)=0.89
.options reltol=1e-4 rshunt=1e12

.control
alter @n.xbias.xrbreak.nr1[m]=1e-9
op
let running = v(xbias.ztat) lt (v(vcc) - 0.6)

* voltage injection, then current injection
ac dec 20 1k 1g
let tv = -v(xbias.ota_out)/v(xbias.ztat)
alter vz acmag=0
alter iz acmag=1
ac dec 20 1k 1g
let ti = i(vz)/(1 - i(vz))
let tvv = ac1.tv
let loop = (tvv*ti - 1)/(tvv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg when loop_db=0

* a cell left in its zero state has no loop to judge
let pm_deg = (180 + unity_deg) * op1.running
print pm_deg
.endc
.end
