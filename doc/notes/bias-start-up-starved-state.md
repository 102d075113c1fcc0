# Bias core held in a starved state below 1.75 V

## What was seen

A DC sweep of the whole front end's supply from zero (`dc vsup 0 2.375 0.005` on a scratch copy of bench sparam's
deck, hbt, res and cap wcs at 70 C) stopped at 1.725 V. Up to there the bias core sat with core_a and core_b at 0.23
to 0.37 V, below any VBE, with start at 0.2 to 0.5 V and start_sense at 0.84 to 0.9 V. The same sweep started from 1.5
V found the running core there, with core_a at 0.85 V. So between about 1.5 and 1.75 V the cell has two states, and
the lower one ends in a fold. The sweep from zero also stopped at fast (2.625 V, 70 C), at tt and ff at 2.375 V and
70 C.

## Cause

In the lower state Ma and Mb feed only Rc_a and Rc_b, and the HBTs carry nothing. Both amplifier inputs then sit on
equal resistors, so the amplifier sees no error at any current. MSense copied the ztat current, which flows here, so
start_sense rose, Mquench pulled start down and Mkick let go while the core was still off.

## Fix

MSense now mirrors the collector current of Qsense, an npn13G2 whose base is core_a, through the diode Msense_d. Its
emitter resistor Re_s (134.5 um, 3.5 times Re_a) gives it about 5 uA at the running core_a, as MSense gave before. In
the lower state core_a is far below a VBE, Qsense is off, start stays high and Mkick pulls ztat down until the HBTs
conduct. A first version pulled start down with Qsense's collector directly. It saturated once the core ran, and its
base-collector current into the substrate (ibcip of the model, with ncip = 1) took some tens of uA from core_a,
which lowered the core current by about 20%, so the mirror was added.

With the fix the supply sweep from zero runs to the end at tt, fast, and at tt, ff, ss at 2.375 V and 70 C, with the
core coming up near 1.2 V (scratch decks of bench sparam, not kept; the trim bench now runs such a sweep before every
transient, see operating-point-fast-corner.md).

## Reproducing these figures

The supply sweeps above ran on scratch decks that were not kept, so their figures can't be reproduced from the
repository. Bench ramp now ramps the whole front end's supply from zero with the LO off at every corner and holds
every current at the ramp's end against the swept state, which shows the state that a ramp reaches, though not the
fold itself.
