# Simulation cost of the whole chain

## What was seen

The first whole-chain run of bench `conv` at the typical corner (30 ns of 94 GHz transient, `signoff sim
signoff/rawmix.toml conv --corner tt`) took 13 min 40 s of CPU on one thread, which is 27 CPU seconds per simulated
nanosecond. The plan had assumed 6 s per nanosecond (one CPU minute per 10 ns). At the measured rate the codes bench
(195 ns a sample, 5 samples) needs 88 CPU minutes a sample and 440 in all, and the trim bench (six 20 ns runs) 54 a
corner. A whole sign-off with both would need about 700 CPU minutes, over 90 minutes on 8 cores with one codes sample
as the longest single run, against the 30-minute aim and the 120-minute limit of CI.

## Cause

The chain holds 211 npn13G2, about 140 rppd resistors (the kit's r3_cmc OSDI model) and about 65 hv MOS (PSP 103
OSDI). Small testbenches of each device on this machine gave 5.2 us per npn13G2, 1.7 us per rppd and 5.7 us per MOS
for each Newton iteration. The 94 GHz LO holds the step near 0.4 ps (about 2,500 points a nanosecond) whatever step
is asked for, and the chain needs about four iterations a point. A step request of 0.8 ps, trapezoidal integration,
and looser abstol, vntol or reltol each changed the cost by less than 25% on a 0.5 ns run.

## Fix

The codes bench keeps its definition (16 codes in one run, 2 ns to settle and one 10 ns IF period each) but leaves
the CI configuration. It runs as `make codes` (five samples at the typical corner) from its own configuration,
sweeps/codes.toml, and `make mismatch` runs the 30-sample version. The monotonic row stands in `signoff/pending`
until a run is recorded. The trim bench runs its six runs up to four at a time, so a corner takes about two run
lengths. What would bring the codes bench back into CI is a machine on which five 90-minute runs fit beside the rest,
or a chain that costs about a third as much per simulated nanosecond.

With the codes bench out, .ci/run on a clean clone took 52 minutes on 8 cores and 277 CPU minutes (2026-12-19), and
one codes run of the nominal circuit took 84 CPU minutes, close to the 88 estimated above.
