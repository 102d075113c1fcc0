# VCE probe flagged devices that were switching off

## What was seen

The first run of bench `wake` printed 2.49 V as the highest VCE of a conducting npn13G2 over the two pd edges, set
by QLEVEL1, the LNA's cascode-level device.

## Cause

The probe counted a device as conducting when its base-emitter voltage was above 0.65 V, the lower end of the model
card's range. When pd rises, ilna falls to zero, and QLEVEL1's collector resistor lets its collector rise to vcc
while the device still carries a few microamps, which is above 0.65 V of VBE at 70 C. That is a device switching
off, not a device working at 2.5 V.

## Fix

The probe now reads each device's collector current (the VBIC device inside the kit's subcircuit) and counts a
device as conducting above 10 uA, 1% of a mixer unit's current. The same criterion serves the lowest-VCE rows. A
test deck holds one device at 2.2 V VCE and about 1 uA, which must not count.
