# LNA gain fell 2 dB at the slow corner

## What was seen

The first tuned LNA set its gain back with the load shunts alone (RLOAD1 121 Ω, RLOAD2 152 Ω), with stage 2 at Nx = 2 near 1.9 mA per emitter and only light emitter degeneration. It gave 11.6 dB at tt but 9.9 dB at slow and 12.3 dB at fast. The HBT corner by itself (hbt_wcs at 27 C and 2.5 V) took 3.8 dB.

## Cause

A shunt across a tuned load scales the gain down but leaves it proportional to the fT of both stages, so the ±11% of tf and the +17% of cje between the kit's HBT corners came straight through.

## Fix

Stage 2 was moved to Nx = 4 at about 1 mA per emitter and given 15 Ω of unbypassed degeneration (RDEG2). RBIAS2 was lowered to 325 Ω, so it also acts as a gain-setting shunt at the stage 2 base, and stage 1 got 4.7 Ω unbypassed (RDEG1). The shunts and coils were then retuned against all three corners at once. The gain at 94.1 GHz is now 11.66 dB at tt, 10.56 dB at slow and 11.61 dB at fast.
