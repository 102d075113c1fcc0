# Codes bench over 30 mismatch samples

`make mismatch JOBS=8` runs the codes bench of signoff/rawmix.toml (code 0, the single slices and code 15, each held
from its own operating point at the fixed 0.8 ps step, the other codes built from their phasors) on 30 fixed-seed
mismatch samples at tt, eight at a time. It was started on commit 779661c at 04:20 UTC on 2026-12-21, into
build/mismatch. Its first five samples have the seeds of the monotonic row's five, and they repeat the CI run's
figures exactly.

The run was stopped when 22 of its samples had finished, at about 14 minutes for each round of eight on this
machine. The other 8 did not finish, so the 30-sample result is still open (signoff/pending, mismatch_30).
Every sample that finished found its operating points, and none failed.

| Sample | min_step_db | Smallest step from code | superposition_error_db | Measured code 15 | Points | CPU |
|---|---|---|---|---|---|---|
| 1 | 0.558 | 13 | 0.238 | 12.507 dB | 45,810 | 603 s |
| 2 | 0.532 | 13 | 0.369 | 17.525 dB | 45,811 | 663 s |
| 3 | 0.506 | 14 | 0.721 | 21.774 dB | 45,813 | 613 s |
| 4 | 0.521 | 13 | 0.373 | 19.691 dB | 45,810 | 628 s |
| 5 | 0.506 | 13 | 0.515 | 16.902 dB | 45,810 | 612 s |
| 6 | 0.536 | 14 | 0.550 | 19.436 dB | 45,816 | 636 s |
| 7 | 0.543 | 14 | 0.481 | 19.086 dB | 45,816 | 634 s |
| 8 | 0.571 | 14 | 0.299 | 14.900 dB | 45,810 | 624 s |
| 9 | 0.587 | 14 | 0.267 | 15.649 dB | 45,810 | 701 s |
| 10 | 0.580 | 14 | 0.225 | 15.895 dB | 45,815 | 697 s |
| 11 | 0.526 | 13 | 0.330 | 18.885 dB | 45,810 | 693 s |
| 12 | 0.548 | 14 | 0.306 | 15.618 dB | 45,816 | 674 s |
| 13 | 0.503 | 14 | 0.628 | 19.219 dB | 45,816 | 680 s |
| 14 | 0.493 | 14 | 0.726 | 21.968 dB | 45,810 | 643 s |
| 15 | 0.550 | 14 | 0.467 | 18.113 dB | 45,810 | 667 s |
| 16 | 0.540 | 14 | 0.381 | 17.607 dB | 45,810 | 708 s |
| 17 | 0.582 | 14 | 0.191 | 14.710 dB | 45,810 | 684 s |
| 19 | 0.514 | 14 | 0.610 | 20.049 dB | 45,810 | 703 s |
| 20 | 0.529 | 14 | 0.283 | 12.891 dB | 45,810 | 710 s |
| 22 | 0.494 | 14 | 0.648 | 20.853 dB | 45,810 | 727 s |
| 23 | 0.545 | 14 | 0.353 | 18.473 dB | 45,816 | 726 s |
| 24 | 0.524 | 14 | 0.284 | 15.706 dB | 45,810 | 721 s |

Over these 22 samples the smallest built step lies between 0.493 and 0.587 dB, so every sample is
monotonic on the built codes. The built code 15 misses the measured one by 0.191 to 0.726 dB, against
the superposition row's 0.05 dB, so the built steps carry an error of that order (doc/notes/codes-bench.md). The
measured code 15 spreads from 12.51 to 21.97 dB at the bench's 0.8 ps step, far more than the
mismatch budget's 1.5% a unit, and the block that sets this spread has not been traced.

The stepped deck of commit 53be584 ran eight samples of an earlier mismatch run (02:00 to 02:28 UTC). Its readings
were 0.8 to 3.6 dB high after each code step, and it gave smallest steps of -1.09 to 0.08 dB, always from code 7 to
code 8. Those figures measured the stepped run's settling, not the circuit, and the bench no longer steps.
