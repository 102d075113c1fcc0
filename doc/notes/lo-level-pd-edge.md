# LO buffer level device above 1.5 V on the pd edges

## What was seen

Bench wake, which steps pd down and up again with the LO off, prints up to 2.51 V (fast), 2.38 V (tt) and 2.26 V
(slow) of VCE on xlo.xq4 while it carries more than 10 uA. The same device read 1.76 V in steady conversion at tt
before it got a collector resistor.

## Cause

Q4 sinks the copy of ilo that drops the pair-base and follower-base levels below vcc. Those level nodes are decoupled
by about 0.6 pF each, so on both pd edges they sit near vcc for a few nanoseconds while Q4's current is already
rising or still falling. In steady state its emitter resistor (0.4 V) and the 0.42 V drop leave it about 1.7 V. We
added R13 (6 kohm) in series with its collector, which takes 0.6 V off at full current and fixed the steady case
(the LO pair now sets the highest VCE at tt, 1.43 V), but not the edges, where the current is small.

## Fix

Not done yet. Two ways are open: clamp Q4's collector a VBE above a level that follows the decoupled node, or ramp
ilo in the bias cell slower than the level's time constant so that the node follows the current down and up.
