# LO buffer drive at the slow corner

## What was seen

The first LO buffer gave 0.56 V peak to peak at the quad bases at the typical corner but only 0.26 to 0.38 V at the slow corner, below the 0.4 V minimum.

## Cause

Two things added up. The tank had been tuned on a lumped load taken from a single-ended measurement, and the real differential load of the 30 quad bases per side is heavier and corner dependent (about 58 Ω at the typical corner, 41 Ω at slow and 89 Ω at fast, with 145 to 170 fF). The emitter follower ran at 2.3 mA with Nx = 2 to 4 and could not supply the pair's base charging current at 94 GHz, so the pair base swung only 0.12 V and the pair delivered about half of its ideal fundamental current.

## Fix

The follower now runs at 3.8 mA with Nx = 8, the pair uses Nx = 8, and the coil (14.5 pH per side) is chosen for the slow-corner load, where the swing is scarce. Raising the pair's tail current instead bought almost nothing, because the pair was starved of drive, not of current. The fast corner then sits off its peak, which also keeps the pair's collector swing, and so its VCE, below 1.43 V. The swing is now 0.49 V peak to peak at slow and 0.71 V at fast.
