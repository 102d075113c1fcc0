bias_ptat start-up: slow supply ramp against a forced start

* supplies and pd
vramp vramp 0 pwl 0 0 10u {vdd}
vfixed vfixed 0 {vdd}
vpdlow pdlow 0 0
vpdheld pdheld_src 0 pwl 0 0 10u {vdd} 12u {vdd} 12.002u 0
rpdheld pdheld_src pdheld 1k

* xheld ramps up in power-down and is released at 12 us, so that only its start-up
* branch can take its core out of the zero state; xforced starts from .ic on its core
xramp vramp 0 pdlow ilna_r ilo_r iif_r vtail_r vrf_r vquad_r von_r voff_r bias_ptat
xheld vramp 0 pdheld ilna_h ilo_h iif_h vtail_h vrf_h vquad_h von_h voff_h bias_ptat
xforced vfixed 0 pdlow ilna_f ilo_f iif_f vtail_f vrf_f vquad_f von_f voff_f bias_ptat
.ic v(xforced.ztat)={vdd-1.36} v(xforced.ptat)={vdd-1.17} v(xforced.core_a)=0.89 v(xforced.core_b)=0.89

* loads
.subckt mirror_in in
xq in in e 0 npn13G2 Nx=1
xr e 0 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
.ends
.subckt unit_tail base
vcoll 0 coll -0.6
xq coll base e 0 npn13G2 Nx=1
xr e 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
.ends
.subckt levels vtail vrf vquad von voff
rtails vtail 0 17k
rrf vrf 0 24k
rquad vquad 0 36k
roff voff 0 55k
.ends

vilna_r ilna_r ilna_rl 0
vilo_r ilo_r ilo_rl 0
viif_r iif_r iif_rl 0
xlna_r ilna_rl mirror_in
xlo_r ilo_rl mirror_in
xif_r iif_rl mirror_in
xtail_r vtail_r unit_tail
xlev_r vtail_r vrf_r vquad_r von_r voff_r levels

vilna_h ilna_h ilna_hl 0
vilo_h ilo_h ilo_hl 0
viif_h iif_h iif_hl 0
xlna_h ilna_hl mirror_in
xlo_h ilo_hl mirror_in
xif_h iif_hl mirror_in
xtail_h vtail_h unit_tail
xlev_h vtail_h vrf_h vquad_h von_h voff_h levels

vilna_f ilna_f ilna_fl 0
vilo_f ilo_f ilo_fl 0
viif_f iif_f iif_fl 0
xlna_f ilna_fl mirror_in
xlo_f ilo_fl mirror_in
xif_f iif_fl mirror_in
xtail_f vtail_f unit_tail
xlev_f vtail_f vrf_f vquad_f von_f voff_f levels

* uic because ngspice finds no operating point with two copies at 0 V and one at full supply
.options reltol=1e-4 rshunt=1e12
.tran 5n 16u uic

.control
run
meas tran lna_r avg i(vilna_r) from=15u to=16u
meas tran lo_r avg i(vilo_r) from=15u to=16u
meas tran if_r avg i(viif_r) from=15u to=16u
meas tran tail_r avg i(v.xtail_r.vcoll) from=15u to=16u
meas tran lna_h avg i(vilna_h) from=15u to=16u
meas tran lo_h avg i(vilo_h) from=15u to=16u
meas tran if_h avg i(viif_h) from=15u to=16u
meas tran tail_h avg i(v.xtail_h.vcoll) from=15u to=16u
meas tran lna_f avg i(vilna_f) from=15u to=16u
meas tran lo_f avg i(vilo_f) from=15u to=16u
meas tran if_f avg i(viif_f) from=15u to=16u
meas tran tail_f avg i(v.xtail_f.vcoll) from=15u to=16u

* every output of both ramped copies against the forced one; the ratio farthest from 1 is printed
let ratios = vector(8)
let ratios[0] = lna_r / lna_f
let ratios[1] = lo_r / lo_f
let ratios[2] = if_r / if_f
let ratios[3] = tail_r / tail_f
let ratios[4] = lna_h / lna_f
let ratios[5] = lo_h / lo_f
let ratios[6] = if_h / if_f
let ratios[7] = tail_h / tail_f
let low = vecmin(ratios)
let high = vecmax(ratios)
let settled_ratio = low + (high - low) * ((high - 1) gt (1 - low))
print settled_ratio
.endc
.end
