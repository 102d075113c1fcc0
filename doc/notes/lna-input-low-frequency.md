# LNA input reflects more than it receives near 5 GHz

## What was seen

An LNA tuned for gain and match at 94 GHz, with RBIAS1 at 4.1 kΩ and a 2 pF CBYPASS1, showed S11 of +0.03 dB between 5 and 10 GHz at tt. The lnastab bench printed a µ of -1.05 at 5.3 GHz.

## Cause

Q1's emitter returns to ground through RMIRROR1 in parallel with CBYPASS1, which is capacitive above about 1.4 GHz. Where the current gain falls as fT/f, a capacitive emitter impedance appears at the base as a negative resistance of roughly fT/f times its reactance. Behind the 90 fF DC block the port sees an almost lossless input at these frequencies, so a small negative part is enough to push |S11| over 1.

## Fix

RBIAS1 was lowered to 2.5 kΩ, which loads the base with a little positive resistance, and CBYPASS1 was raised to 5 pF to shrink the reactance that gets reflected. S11 below 30 GHz now stays at or below -0.15 dB at tt, slow and fast, and µ is at least 1.048 from 1 to 200 GHz. The cost is about 0.2 dB of noise figure at 94 GHz.
