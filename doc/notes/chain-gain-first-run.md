# Chain gain short of 12 dB on the first whole-chain run

## What was seen

The first run of bench `conv` at the typical corner gave 11.64 dB of conversion gain at full code, below the 12 dB
of function_tt, although the LNA (11.66 dB into a replica of the RF pairs) and the mixer core (3.66 dB from rfp to
the loads) had added up to about 15 dB on their own benches. The quad-base swing was 0.61 V peak to peak against
0.70 V on the LO buffer's own bench.

## Cause

Two loads were counted that the block benches had not seen. The top level put 20 fF of estimated wire load on each
LO line, which lo_buffer already carries inside (40 fF a side), so the LO tank was tuned low. The LNA's output coil
had been tuned on the replica, which has no neutralising junctions, and with the real units and the 20 fF RF line
load the output tank sat below 94 GHz. With the whole front end as load (bench `sparam`, LO off) the LNA gave
9.7 dB at 94.1 GHz.

## Fix

The LO line loads were taken out of rawmix_fe. The LNA's output coil went from 50 pH to 44 pH and its shunt
RLOAD2 from 2.24 um to 3.4 um long (about 160 ohm to 240 ohm), which gives 12.6 dB into the real mixer at the
typical corner with S11 unchanged at -11.3 dB and mu still 1.047. Bench `sparam` now drives the whole front end,
so the LNA is always tuned against its real load.
