# Bias amplifier drew 49 uA in power-down

## What was seen

With pd high the bias cell drew 49 uA at 27 C, where the budget is 0.3 uA at the fast corner.

## Cause

In power-down the ztat gate line is pulled to vcc, and the amplifier's output sits on that line. The amplifier's input pair has its gates on the core nodes, which are at gnd in power-down, so both input devices conduct backwards from the held-up output into the tail node and on into the NMOS mirror, which had its own path to gnd.

## Fix

The mirror's sources now reach gnd through Mfoot, which is open in power-down. No node of the amplifier then has a path to gnd, and the cell draws under 3 nA at the fast corner (average of a transient, vcc fed through 10 ohm and 100 pF).
