bias_ptat unit tail current over supply and temperature, fifteen unit tails on vtail

vcc vcc 0 {vdd}
vpd pd 0 0

xbias vcc 0 pd ilna ilo iif vtail vrf vquad von voff bias_ptat
.ic v(xbias.ztat)={vdd-1.36} v(xbias.ptat)={vdd-1.17} v(xbias.core_a)=0.89 v(xbias.core_b)=0.89

* PTAT outputs into their mirrors
.subckt mirror_in in
xq in in e 0 npn13G2 Nx=1
xr e 0 0 rppd w=1e-6 l=7.47e-6 m=1 b=0
.ends
xlna ilna mirror_in
xlo ilo mirror_in
xif iif mirror_in

* unit tails, collectors at the tail node's level while converting
.subckt unit_tail base coll
xq coll base e 0 npn13G2 Nx=1
xr e 0 0 rppd w=2e-6 l=0.887e-6 m=1 b=0
.ends
vtail_coll tail_coll 0 0.55
x1 vtail tail_coll unit_tail
x2 vtail tail_coll unit_tail
x3 vtail tail_coll unit_tail
x4 vtail tail_coll unit_tail
x5 vtail tail_coll unit_tail
x6 vtail tail_coll unit_tail
x7 vtail tail_coll unit_tail
x8 vtail tail_coll unit_tail
x9 vtail tail_coll unit_tail
x10 vtail tail_coll unit_tail
x11 vtail tail_coll unit_tail
x12 vtail tail_coll unit_tail
x13 vtail tail_coll unit_tail
x14 vtail tail_coll unit_tail
x15 vtail tail_coll unit_tail

* level loads
rrf vrf 0 24k
rquad vquad 0 36k
roff voff 0 55k

.options reltol=1e-4 rshunt=1e12
.tran 5n 4u uic

.control
save all @q.xbias.xqrep.qnpn13g2[ic] @q.xbias.xqhelp.qnpn13g2[ic]
run
meas tran tails_a avg i(vtail_coll) from=3.5u to=4u
let unit_tail_ma = -tails_a * 1e3 / 15
meas tran vtail_v avg v(vtail) from=3.5u to=4u
meas tran replica_a avg @q.xbias.xqrep.qnpn13g2[ic] from=3.5u to=4u
let replica_ua = replica_a * 1e6
meas tran help_a avg @q.xbias.xqhelp.qnpn13g2[ic] from=3.5u to=4u
let help_ua = help_a * 1e6
let rep_vsd = v(xbias.src_rep) - v(xbias.rep_top)
meas tran rep_vsd_v avg rep_vsd from=3.5u to=4u
let help_vce = v(xbias.help_coll) - v(vtail)
meas tran help_vce_v avg help_vce from=3.5u to=4u
print unit_tail_ma vtail_v replica_ua help_ua rep_vsd_v help_vce_v

* PTAT core: current through Re_a and the amplifier's input offset
meas tran core_emit_v avg v(xbias.emit_a) from=3.5u to=4u
let core_offset = v(xbias.core_a) - v(xbias.core_b)
meas tran core_offset_v avg core_offset from=3.5u to=4u
let core_offset_mv = core_offset_v * 1e3
meas tran ztat_v avg v(xbias.ztat) from=3.5u to=4u
meas tran vquad_v avg v(vquad) from=3.5u to=4u
meas tran vrf_v avg v(vrf) from=3.5u to=4u
print core_offset_mv
.endc
.end
