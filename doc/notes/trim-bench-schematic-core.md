# The trim bench ran the schematic core

## What was seen

In the clean-clone CI of commit fcfe2aa, the trim bench read 16.73 dB at code 15 and 10.64 dB at code 8 at the slow
process corner (27 C, 2.5 V), and 11.32 dB at code 8 at 2.375 V and 0 C, while bench conv gave 8.08 dB at code 15 at
that same corner. The trim runs' decks held `.subckt mixer_core` with the sixteen unit instances, the schematic.

## Cause

The trim bench is a command bench. rawmix/trim_bench.py writes its own decks and reads the template's includes in
itself, so signoff does not swap the schematic core for the extracted one as it does in a plain deck. The bench's
cell list also left mixer_core out, so the cells' netlist had no core to offer.

## Fix

mixer_core is listed under the trim bench's cells in signoff/rawmix.toml, so the cells' netlist carries the
extracted core, and the bench leaves out every include whose subcircuits all come with that netlist
(`rawmix.trim_bench.inline`, with tests in tests/test_trim_bench.py). Each run's deck says so in a comment where the
include stood.
