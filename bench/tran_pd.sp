rawmix power-down supply current, LO off and LO running

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

* Supply through 10 ohm and 100 pF, so the LO's 94 GHz charge on vcc is filtered before the average
Vsup supply 0 {vdd}
Rfeed supply vcc 10
Cdecouple vcc 0 100p
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

Rrf rfin 0 50
Vlo losrc 0 dc 0 sin(0 0 94G)
Rlo losrc loin 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

* pd high, code pins high
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

.save v(supply) v(vcc)

.control
* LO off first, averaged from 20 to 25 ns
tran 10p 25n
let drawn = (v(supply) - v(vcc)) / 10
meas tran drawn_lo_off avg drawn from=20n to=25n
let ivcc_ua = drawn_lo_off * 1e6
print ivcc_ua

* 0 dBm available from 50 ohm. The LO-on reading falls slowly after the LO starts (0.213 uA over 2 to 4
* ns, 0.164 uA over 20 to 25 ns at fast), so the window from 6 ns reads high, and the run stops at 10 ns.
let lo_open = sqrt(8 * 50 * 1e-3)
alter @vlo[sin] = [ 0 $&lo_open 94G ]
tran 0.4p 10n
let drawn = (v(supply) - v(vcc)) / 10
meas tran drawn_lo_on avg drawn from=6n to=10n
let ivcc_ua = drawn_lo_on * 1e6
print ivcc_ua
rusage totiter traniter tranpoints trantime
.endc

.end
