# Slow wake-up of the bias cell

## What was seen

In the first transient from pd release, the levels settled only after 500 to 800 ns, and the PTAT outputs kept creeping for another microsecond. The tails and currents were also enabled before the levels had settled.

## Cause

Several things added up. The PTAT gate line carried about 2 pF of gate area and was pulled down by only 15 uA. The bias loop had a 1 pF capacitor on ztat and a 10 uA amplifier tail, which put its unity-gain frequency near 1 MHz. The series switches in the output branches kicked the PTAT line through the gate-drain capacitance of the output devices when they closed. Finally, the large input pair of the amplifier (40 x 4 um) coupled the fall of its tail node into the core nodes, which went 0.5 V below gnd at wake-up.

## Fix

The PTAT copies use L = 0.5 um, and Qp carries 30 uA, so the line settles in about 20 ns. The capacitor on ztat was removed, the amplifier tail raised to 20 uA and the input pair cut to 20 x 1 um, which gives a loop near 11 MHz with over 100 degrees of phase margin. The output currents are steered between their pins and gnd instead of being switched in series, so the output devices always conduct. At the typical corner the levels are within 2% about 115 ns after pd falls, the PTAT outputs start at 160 ns and vtail at 175 ns.
