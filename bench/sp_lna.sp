rawmix input match and LNA gain, whole front end with the LO off

.include ../netlist/rawmix_fe.spice
.include ../netlist/mixer_core.spice

Vsup vcc 0 {vdd}
Xfe vcc 0 rfin loin ifp ifn pd code3 code2 code1 code0 rawmix_fe

* The source's open-circuit amplitude is 2, so the incident wave is 1 and S11 = v(rfin) - 1
Vsource source 0 dc 0 ac 2
Rsource source rfin 50
Rlo loin 0 50

Cifp ifp 0 1p
Cifn ifn 0 1p
Rif ifp ifn 10k

Vpd pdsrc 0 0
Rpd pdsrc pd 500
Vcode codesrc 0 {vdd}
Rc3 codesrc code3 500
Rc2 codesrc code2 500
Rc1 codesrc code1 500
Rc0 codesrc code0 500

* The search for the operating point misses the running state when hot, so the analysis starts from a
* temperature sweep up from 0 C (rawmix/start.py)
.control
.include ../build/probe/start.ctl
.endc

.control
* operating point of the LNA's devices; the stage currents are those of the load coils
op
let vce_q1 = v(xfe.xlna.collector1) - v(xfe.xlna.emitter1)
let vce_q2 = v(xfe.xlna.load1) - v(xfe.xlna.collector1)
let vce_q3 = v(xfe.xlna.collector2) - v(xfe.xlna.emitter2)
let vce_q4 = v(xfe.xlna.load2) - v(xfe.xlna.collector2)
let vce_level1 = v(xfe.xlna.level1_drop) - v(xfe.xlna.level1_emitter)
let vce_level2 = v(xfe.xlna.level2_drop) - v(xfe.xlna.level2_emitter)
echo lna_vce_q1_v = $&vce_q1
echo lna_vce_q2_v = $&vce_q2
echo lna_vce_q3_v = $&vce_q3
echo lna_vce_q4_v = $&vce_q4
echo lna_vce_level1_v = $&vce_level1
echo lna_vce_level2_v = $&vce_level2
let stage1 = 1000*l.xfe.xlna.xlload1.l1#branch
let stage2 = 1000*l.xfe.xlna.xlload2.l1#branch
echo lna_stage1_ma = $&stage1
echo lna_stage2_ma = $&stage2

ac lin 41 92e9 96e9
let s11 = db(v(rfin) - 1)
let s11max = vecmax(s11)
echo s11_max_db = $&s11max
let lna_gain = db(v(xfe.rfp_core))
meas ac lna_gain_db find lna_gain at=94.1e9

* differential drive into the core and its spread over the band
let lna_drive = db(v(xfe.rfp_core) - v(xfe.rfm_core))
meas ac lna_drive_db find lna_drive at=94.1e9
let drive_ripple = vecmax(lna_drive) - vecmin(lna_drive)
echo lna_drive_ripple_db = $&drive_ripple
.endc

.end
