# Bias core latched with its transistors saturated

## What was seen

The first core was a Brokaw cell: two npn13G2 at a 1:8 emitter ratio with a common base line, a degenerated hv PMOS mirror on their collectors and a PMOS common-source stage driving the base line. Its operating point was right at 27 C, but at 0 C the operating point landed at a base line of 1.76 V with both transistors saturated and twice the current. Transients started near the correct point fell into the same state at 27 C as well.

## Cause

Once the unit transistor saturates, the mirror no longer compares two collector currents. Its diode node then sits at the common emitter plus a few tens of mV, the other collector follows it down, and the common-source stage turns fully on and holds the base line high. Between the emitters at about 0.45 V and the mirror's diode about 1.4 V below vcc there is too little room to keep the transistors out of saturation when the base line overshoots.

## Fix

The core is now two diode-connected branches (one unit against eight units behind the dVBE resistor) fed by matched PMOS sources, and a PMOS-input amplifier compares the two branch tops. A diode cannot saturate, so the latched state is gone. Resistors from each branch top to gnd add a VBE/R share, which makes the PMOS current flat in temperature, while the diode current stays PTAT and is copied out by Qp.
