rawmix supply ramp from zero with the LO off and full code, for the ramp bench (rawmix/ramp_bench.py)

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice
.include ../build/probe/rawmix_fe.save

.param ramp = 5u
.param stop = 8u
.param kept = 7.98u
.csparam stop = {stop}
.csparam kept = {kept}

* The temperature sweep takes the supply's dc value, the transient its ramp from zero
Vsup vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

* RF and LO ports terminated, LO off
Rrf rfin 0 50
Rlo loin 0 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

* pd low, code pins tied to the supply
Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.control
set num_threads=1
* The step is held to 1 ns: with 20 ns the IF sinks stopped on too small a step early in the ramp
tran 1n $&stop $&kept 1n uic
set filetype=ascii
write ramp.raw
rusage totiter traniter tranpoints trantime
.endc

.end
