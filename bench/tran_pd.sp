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

* The LO-on reading dips below zero as the LO starts, then overshoots and falls slowly. In the 25 ns runs of make
* tolerance (0.45 ps step to stay within 60,000 time points, circuit of commit af5e61d) the averages over 20 to 25 ns
* read 0.1575, 0.0127 and 0.0114 uA at fast, tt and slow. Every 0.5 ns window from the one over 1.8 to 2.3 ns on reads
* within 0.02 uA of them and above zero, which the row needs of a supply current. That window reads 0.1535, 0.0033
* and 0.0003 uA. The run therefore stops at 2.3 ns and averages over its last 47 LO periods.
.param on_step = 0.4p
.param on_from = 1.8n
.param on_stop = 2.3n
.csparam on_step = {on_step}
.csparam on_from = {on_from}
.csparam on_stop = {on_stop}

.control
* LO off first, averaged from 20 to 25 ns
tran 10p 25n
let drawn = (v(supply) - v(vcc)) / 10
meas tran drawn_lo_off avg drawn from=20n to=25n
let ivcc_ua = drawn_lo_off * 1e6
print ivcc_ua

* 0 dBm available from 50 ohm
let lo_open = sqrt(8 * 50 * 1e-3)
alter @vlo[sin] = [ 0 $&lo_open 94G ]
tran $&on_step $&on_stop
let drawn = (v(supply) - v(vcc)) / 10
meas tran drawn_lo_on avg drawn from=$&on_from to=$&on_stop
let ivcc_ua = drawn_lo_on * 1e6
print ivcc_ua
let drawn_ua = drawn * 1e6
set wr_singlescale
set wr_vecnames
wrdata pd_on.txt drawn_ua
rusage totiter traniter tranpoints trantime
.endc

.end
