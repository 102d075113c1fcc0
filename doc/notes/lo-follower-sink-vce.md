# LO follower sink VCE

## What was seen

At the fast corner (2.625 V, 70 °C) the npn13G2 that sinks the LO follower's current reached 1.50 V collector to emitter at the top of the LO swing.

## Cause

With the follower base fed from the pair's bias level (vcc - 0.3 V), the follower emitter sits one VBE lower, and VBE is smallest at the fast corner. The sink's emitter resistor drops only 0.2 V, so the LO swing on the follower emitter (about 0.15 V) lands on the sink's VCE.

## Fix

The follower base is fed from a second level about 0.1 V lower (a resistor below the pair-base level, in the same ilo-mirrored branch, so power-down still draws nothing). The mirror degeneration was also raised from 0.3 to 0.4 V at the reference, which lets the sink and tail emitter resistors drop about 0.1 V more. The sink now peaks at 1.30 V at the fast corner, the pair's tail at 1.34 V and the follower at 1.34 V.
