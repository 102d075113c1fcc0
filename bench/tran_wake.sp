rawmix wake-up from pd release with the LO off, and both pd edges

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_wake.save

Vsup vcc 0 {vdd}
Xwake vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

* The same front end, awake from the start with its bias core forced to the running state, as the reference for
* every current. It is instance xfe, which the shared nodeset starts in the running state, because .ic on the core
* stops the operating point at the fast corner.
Xfe vcc 0 rfin_f loin_f ifp_f ifn_f pd_f code3 code2 code1 code0 rawmix_fe
.include bias_nodeset.inc

* RF and LO ports terminated, LO off
Rrf rfin 0 50
Rlo loin 0 50
Rrf_f rfin_f 0 50
Rlo_f loin_f 0 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k
Cifp_f ifp_f 0 1p
Cifn_f ifn_f 0 1p
Rif_f ifp_f ifn_f 10k

* pd released at 50 ns and raised again at 1.6 us, full code
Vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 51n 0 1.6u 0 1.601u {vdd})
Rpd pdsrc pd 500
Vpd_f pd_f 0 0
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(pd) v(ifp) v(ifn)
.save @q.xwake.xbias.xqa.qnpn13g2[ic] @q.xfe.xbias.xqa.qnpn13g2[ic]
.save @q.xwake.xlna.xqref.qnpn13g2[ic] @q.xfe.xlna.xqref.qnpn13g2[ic]
.save @q.xwake.xlna.xq1.qnpn13g2[ic] @q.xfe.xlna.xq1.qnpn13g2[ic]
.save @q.xwake.xlna.xq3.qnpn13g2[ic] @q.xfe.xlna.xq3.qnpn13g2[ic]
.save @q.xwake.xlo.xq1.qnpn13g2[ic] @q.xfe.xlo.xq1.qnpn13g2[ic]
.save @q.xwake.xlo.xq2.qnpn13g2[ic] @q.xfe.xlo.xq2.qnpn13g2[ic]
.include ../build/probe/wake_tails.save
.save @q.xwake.xif.xqref.qnpn13g2[ic] @q.xfe.xif.xqref.qnpn13g2[ic]
.save @q.xwake.xif.xqtail0.qnpn13g2[ic] @q.xfe.xif.xqtail0.qnpn13g2[ic]

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
tran 0.1n 1.8u
let pd = v(pd)
let ifp = v(ifp)
let ifn = v(ifn)

* bias core, block references and the main currents of every block, two unit tails among them
let i_core = @q.xwake.xbias.xqa.qnpn13g2[ic]
let f_core = @q.xfe.xbias.xqa.qnpn13g2[ic]
let i_lna_ref = @q.xwake.xlna.xqref.qnpn13g2[ic]
let f_lna_ref = @q.xfe.xlna.xqref.qnpn13g2[ic]
let i_lna_stage1 = @q.xwake.xlna.xq1.qnpn13g2[ic]
let f_lna_stage1 = @q.xfe.xlna.xq1.qnpn13g2[ic]
let i_lna_stage2 = @q.xwake.xlna.xq3.qnpn13g2[ic]
let f_lna_stage2 = @q.xfe.xlna.xq3.qnpn13g2[ic]
let i_lo_ref = @q.xwake.xlo.xq1.qnpn13g2[ic]
let f_lo_ref = @q.xfe.xlo.xq1.qnpn13g2[ic]
let i_lo_tail = @q.xwake.xlo.xq2.qnpn13g2[ic]
let f_lo_tail = @q.xfe.xlo.xq2.qnpn13g2[ic]
.include ../build/probe/wake_tails.ctl
let i_if_ref = @q.xwake.xif.xqref.qnpn13g2[ic]
let f_if_ref = @q.xfe.xif.xqref.qnpn13g2[ic]
let i_if_tail = @q.xwake.xif.xqtail0.qnpn13g2[ic]
let f_if_tail = @q.xfe.xif.xqtail0.qnpn13g2[ic]

set wr_singlescale
set wr_vecnames
wrdata wake.txt pd ifp ifn i_core f_core i_lna_ref f_lna_ref i_lna_stage1 f_lna_stage1 i_lna_stage2 f_lna_stage2 i_lo_ref f_lo_ref i_lo_tail f_lo_tail i_tail1 f_tail1 i_tail2 f_tail2 i_if_ref f_if_ref i_if_tail f_if_tail

.include ../build/probe/rawmix_wake.ctl
.endc

.end
