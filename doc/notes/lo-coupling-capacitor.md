# LO coupling capacitor

## What was seen

With 1.74 pF cap_rfcmim capacitors (34 × 34 µm) between the LO pair's collectors and the quad bases, the LO swing at the quads stayed near 0.15 to 0.28 V peak to peak at the typical corner, whatever coil value was used.

## Cause

The kit's RF MIM model carries the plate and feed inductance. At 94 GHz a 1.74 pF capacitor is about 21 pH in series and reads +11 Ω, so it is an inductor, not a coupling short. It series-resonates with the quad-base capacitance (about 200 fF per side with the lines) and the collector sees 2 to 3 Ω. The coil at the collector then can only waste current.

## Fix

The coupling capacitor is now 11 × 11 µm (about 180 fF), which still reads about -3 Ω at 94 GHz. The branch stays capacitive, the centre-tapped coil (14.5 pH per side) resonates the whole load, and the collector and quad swings are of the same size. The quad bias resistors (2 kΩ) with 180 fF give a 0.4 ns time constant, so wake-up is not affected.
