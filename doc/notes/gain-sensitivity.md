# Gain spread over corners, one factor at a time

## What was seen

The first circuit gave 14.96 dB of conversion gain at full code at tt, 7.2 dB at slow and 19.4 dB at fast. To find
which factor moves it, `make sensitivity` (sweeps/sensitivity.toml, benches sparam, unit and loswing) was run on
commit 92bc03a with each corner factor alone against tt, then at the locked corners and the crossings of the
specification's ranges. The LNA gain is into the real front end at 94.1 GHz. The unit conversion is one mixer unit
with a fixed 1 mA tail and a fixed 0.69 V pp LO, so it shows the devices alone. The LO swing and the tail currents
come from the whole front end with the LO running.

| Corner | LNA gain (dB) | Unit conversion (mS) | LO swing (V pp) | LO tail (mA) | Unit tail (mA) |
|---|---|---|---|---|---|
| tt | 12.58 | 3.97 | 0.684 | 10.23 | 1.000 |
| hbt_wcs | 7.26 | 3.31 | 0.449 | 8.45 | 0.929 |
| hbt_bcs | 16.48 | 4.62 | 0.846 | 11.88 | 1.063 |
| res_wcs | 12.70 | 3.90 | 0.642 | 9.52 | 0.942 |
| res_bcs | 12.36 | 4.04 | 0.730 | 11.06 | 1.065 |
| cap_wcs | 12.35 | 3.97 | 0.735 | 10.23 | 1.000 |
| cap_bcs | 11.65 | 3.97 | 0.586 | 10.23 | 1.000 |
| cold (0 C) | 13.27 | 4.25 | 0.680 | 9.83 | 0.902 |
| hot (70 C) | 11.34 | 3.54 | no op | no op | no op |
| vdd_low (2.375 V) | 12.37 | 3.97 | no op | no op | no op |
| vdd_high (2.625 V) | 12.77 | 3.97 | 0.697 | 10.43 | 1.027 |
| slow | 6.97 | 3.50 | 0.429 | 7.50 | 0.763 |
| fast | 14.16 | 4.23 | no op | no op | no op |
| slow_cold_high | 7.45 | 3.50 | 0.447 | 7.75 | 0.802 |
| fast_hot_low | no op | 4.23 | no op | no op | no op |
| slow_hot_low | no op | 2.89 | no op | no op | no op |
| fast_cold_high | 14.94 | 5.03 | 0.712 | 12.62 | 1.070 |
| hbt_wcs_passive_bcs | 7.11 | 3.37 | 0.446 | 9.14 | 0.988 |
| hbt_bcs_passive_wcs | 17.59 | 4.54 | 0.941 | 11.04 | 1.000 |

"no op" marks a run whose operating point failed with a NaN in an npn13G2's self-heating temperature. Without KLU
(bench sparam) that happened at 2.375 V and 70 C only. The loswing bench, which uses KLU, also lost it at hot,
vdd_low and fast.

## Cause

The HBT corner is by far the biggest factor. Alone it moves the LNA by 9.2 dB, the unit by 2.9 dB and the LO swing
from 0.45 to 0.85 V pp, so the whole chain by about 12 dB. Both LNA tanks resonate mostly on device capacitance,
and the kit's HBT corners move cje and tf enough to detune them, on top of the fT change itself. The LO tail current
also moves with the HBT corner (8.45 to 11.88 mA) although the bias core is a ΔVBE/R cell, so part of the LO spread
comes from the bias distribution. Resistors, capacitors, temperature and supply each move the LNA by 2 dB or less.

## Fix

In the order of the table's spread: the LNA first (tanks with more fixed capacitance and gain set by resistor
ratios), then an LO tail current that is flat over temperature and the rppd corner and does not follow the HBT
corner, then the operating point at 2.375 V and 70 C. The redesigned figures are in lna-gain-corners.md and the
bias and LO notes.
