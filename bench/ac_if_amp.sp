if_amp band: gain at 100 MHz against 300 Hz, fed as by the mixer's loads

vcc vcc 0 {vdd}
iref vcc iif 100u

* mixer replica: the shared 27 ohm loads with 7.5 mA per side, driven differentially
xloadp vcc inp 0 rppd w=10e-6 l=0.77e-6 m=1 b=0
xloadn vcc inn 0 rppd w=10e-6 l=0.77e-6 m=1 b=0
imixp inp 0 dc 7.5m ac 0.5m
imixn inn 0 dc 7.5m ac 0.5m 180

xif vcc 0 inp inn outp outn iif if_amp

* IF load
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 10k

.options reltol=1e-4

.control
op
let out_cm_v = (v(outp) + v(outn))/2
print out_cm_v
ac dec 20 10 1g
let gain = db(v(outp, outn)/v(inp, inn))
meas ac gain_db find gain at=300
meas ac gain_100m_db find gain at=100e6
let flatness_db = abs(gain_100m_db - gain_db)
print flatness_db
.endc
.end
