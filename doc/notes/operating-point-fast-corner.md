# Operating point lost at the fast corner and at 70 C

## What was seen

In the whole run, bench wake stopped at the fast corner with "Transient op failed, timestep too small", and one drift
run of the trim bench (2.375 V, 70 C) stopped the same way. ngspice reported a NaN in the self-heating temperature of
an npn13G2 after gmin and source stepping had failed.

## Cause

The wake bench held its reference copy of the front end in the running state with .ic on the bias core. ngspice
enforces .ic through the whole search for the transient's operating point, and at 70 C the search from those forced
nodes ran the core's HBTs into the thermal limit. A plain .op of the same deck, which ignores .ic, converged. The
trim run had no .ic, and its search from zero wandered into the same state.

## Fix

The reference copy is now forced with .nodeset on the same core nodes, which starts the search in the running state
and then lets go. Bench wake then ran at the fast corner (155 ns wake-up). The trim template got the same nodeset,
but its drift run at 2.375 V and 70 C still loses the operating point at tt and fast, so that failure is still open
and the trim rows are listed in signoff/pending. A source ramp in place of the operating point, with the bias cell
started on the ramp, is the next thing to try.

## Still open

The clean-clone CI run of commit 279f410 lost the operating point in two more trim runs: at tt in the run at
2.625 V and 0 C (the NaN now named the bias core's xqa) and at fast in the run at 2.375 V and 70 C. The bias cell
alone starts at every corner and crossing (bench startup), so the search fails only with the whole chain around it.
The extracted core's bench lost it at fast as well.
