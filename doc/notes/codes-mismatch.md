# Codes bench over 30 mismatch samples

`make mismatch JOBS=3` runs the codes bench (bench/tran_codes.sp at its fixed 0.8 ps step, code 0, the single
slices and code 15 stepped, the other codes built from their phasors) on 30 fixed-seed mismatch samples at tt, three
at a time. It was started on commit 53be584 (same bench and post as now) at 02:00 UTC on 2026-12-21, into build/mismatch of the
working tree. Its
first five samples have the seeds of the monotonic row's five.

The bench's stepped readings do not settle in the 1.5 ns it gives each code, and the slices do not add within
0.05 dB even when held (doc/notes/codes-bench.md). The figures below therefore show the bench as it stands, not the
mismatch of the slices alone.

The run stopped at 02:28 UTC on a SIGTERM from outside (make reported Error 143) after eight complete samples.
Samples 9 to 11 were mid-run, and samples 12 to 30 were not started, so the 30-sample result is still open. No sample
failed to run, and the operating point converged in each.

| Sample | min_step_db | Smallest step from code | superposition_error_db | Measured code 15 | Points | CPU |
|---|---|---|---|---|---|---|
| 1 | 0.084 | 7 | 1.328 | 12.431 dB | 38,290 | 678 s |
| 2 | -0.343 | 7 | 1.229 | 17.374 dB | 38,290 | 451 s |
| 3 | -0.582 | 7 | 1.215 | 21.695 dB | 38,292 | 451 s |
| 4 | 0.066 | 7 | 1.228 | 19.731 dB | 38,290 | 447 s |
| 5 | -1.091 | 7 | 1.432 | 16.643 dB | 38,290 | 410 s |
| 6 | -0.459 | 7 | 1.235 | 19.296 dB | 38,291 | 466 s |
| 7 | -0.270 | 7 | 1.296 | 18.858 dB | 38,291 | 484 s |
| 8 | -0.616 | 7 | 1.155 | 14.763 dB | 38,290 | 446 s |

Samples 1 to 5 repeat the five samples of /work/runs/codes/five exactly, as their seeds are the same. Six of the
eight samples give a negative smallest step, always from code 7 to code 8, and every sample misses the
superposition row's 0.05 dB by more than 1.1 dB. To finish the run, start `make mismatch JOBS=3` again, which
empties build/mismatch first.
