rawmix wake-up from pd release with the LO off, and both pd edges, for the wake bench (rawmix/wake_bench.py)

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save
.include ../build/probe/wake_tails.save

* released = 0 holds pd low for the forced run
.param released = 1
.param stop = 1.8u
.csparam stop = {stop}

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

* RF and LO ports terminated, LO off
Rrf rfin 0 50
Rlo loin 0 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

* pd released at 50 ns and raised again at 1.6 us, full code
Vpd pdsrc 0 pwl(0 {vdd * released} 50n {vdd * released} 51n 0 1.6u 0 1.601u {vdd * released})
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(pd) v(ifp) v(ifn) v(xfe.vtail)
.save @q.xfe.xbias.xqa.qnpn13g2[ic]
.save @q.xfe.xlna.xqref.qnpn13g2[ic]
.save @q.xfe.xlna.xq1.qnpn13g2[ic]
.save @q.xfe.xlna.xq3.qnpn13g2[ic]
.save @q.xfe.xlo.xq1.qnpn13g2[ic]
.save @q.xfe.xlo.xq2.qnpn13g2[ic]
.save @q.xfe.xif.xqref.qnpn13g2[ic]
.save @q.xfe.xif.xqtail0.qnpn13g2[ic]

.control
set num_threads=1
tran 0.1n $&stop
let pd = v(pd)
let ifp = v(ifp)
let ifn = v(ifn)
let vtail = v(xfe.vtail)

* bias core, block references and the main current of every block
let i_core = @q.xfe.xbias.xqa.qnpn13g2[ic]
let i_lna_ref = @q.xfe.xlna.xqref.qnpn13g2[ic]
let i_lna_stage1 = @q.xfe.xlna.xq1.qnpn13g2[ic]
let i_lna_stage2 = @q.xfe.xlna.xq3.qnpn13g2[ic]
let i_lo_ref = @q.xfe.xlo.xq1.qnpn13g2[ic]
let i_lo_tail = @q.xfe.xlo.xq2.qnpn13g2[ic]
let i_if_ref = @q.xfe.xif.xqref.qnpn13g2[ic]
let i_if_tail = @q.xfe.xif.xqtail0.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata wake.txt pd ifp ifn vtail i_core i_lna_ref i_lna_stage1 i_lna_stage2 i_lo_ref i_lo_tail i_if_ref i_if_tail

* every unit tail, to wake_tails.txt
.include ../build/probe/wake_tails.ctl

.include ../build/probe/rawmix_fe_devices.ctl
rusage totiter traniter tranpoints trantime
.endc

.end
