# Codes bench: six codes measured, sixteen built

The monotonic row needs the gain at all 16 codes in five mismatch samples. Stepping every code in one run took
76.7 ns of 94 GHz transient a sample, so the bench now measures only code 0, the four single-slice codes and code
15, and builds the other codes from their IF phasors (rawmix/codes.py). A slice adds its own phasor to what the rest
of the mixer gives, so code n is code 0's complex gain plus, for each slice that n switches on, that slice's
single-slice gain less code 0's. The gain of a code is the magnitude of its built phasor over the incident RF
amplitude. Each phasor comes from `rawmix.measure.phasors_by_code`, a fit of DC, in-phase and quadrature at 100 MHz
referred to t = 0, so phasors read in different windows, or in different runs with the same sources, add.

## Deck

The bench (bench/tran_codes.sp) holds each of codes 0, 1, 2, 4, 8 and 15 from an operating point of its own, in one
ngspice run. The first control block runs the temperature sweep of rawmix/start.py, and the second then loops over
the six codes: `alterparam code`, `reset`, and a transient of 6.1 ns, saved from 1.5 ns, whose fit runs from 3 to
6 ns. The sweep's nodesets start every code's operating point, and alterparam keeps the sample's mismatch across
the resets. Each code writes codes_NN.txt and prints its own rusage, since a reset starts ngspice's counts again,
so the post script adds them up. A reset also drops the options set in the control block, so the step control is
set again after each one. The first try set it once before the loop, and its runs took 16,815 time points a code
at Gear's default error control instead of 7,635.

The plan's deck stepped the six codes in one run of 30.6 ns, 1.5 ns of settle and a 3 ns fit a code after 3 ns from
the operating point. A code step turned out to leave the IF moving for more than 10 ns (below), so that deck is
kept as bench/tran_codes_stepped.sp for `make tolerance-codes` and `make fitcheck`, and the figures below that
name it come from it.

The post script prints the 16 built gains (gain_code00_db to gain_code15_db), min_step_db from them, the built and
the measured code 15 and superposition_error_db, the magnitude of their difference. The project row superposition
holds that figure within 0.05 dB in each of the monotonic row's five samples.

## Step control

Trapezoidal integration warps a tank's frequency by tan(pi f h)/(pi f h), and this chain's gain follows it
strongly: code 8 held alone reads 10.39 dB at a 0.2 ps step and 12.30 dB at a 0.8 ps cap. Most of that is common to
every code, so it drops out of a step between codes, but only where every code sees the same step. With ngspice's
error control free to shorten steps (trtol 7), the 0.8 ps cap gave an average step near 0.56 ps that differed from
run to run, and the step from code 3 to code 4 moved by 0.2 dB. With trtol 20 every step sits at the cap.

Code 0 and the four single slices were held one to a run (`make tolerance`, bench held of sweeps/codes.toml), and
the built code steps of each setting were compared with those of the 0.2 ps run. The points are those of one 7.6 ns
run.

| Step control | Points a run | Largest step difference | Verdict |
|---|---|---|---|
| 0.2 ps cap (reference) | 38,008 | | |
| 0.8 ps cap, trtol 7 | 13,233 to 15,744 | -0.197 dB (code 3 to 4) | over 0.05 dB |
| 0.8 ps cap, trtol 20 | 9,510 | -0.046 dB (code 0 to 1) | within 0.05 dB |
| 1 ps cap, trtol 20 | 7,640 to 7,646 | -0.091 dB (code 0 to 1) | over 0.05 dB |

The built steps at the bench's own setting against the 0.2 ps run:

| Step from code | 0.2 ps | 0.8 ps, trtol 20 | Difference |
|---|---|---|---|
| 0 | 7.092 dB | 7.046 dB | -0.046 dB |
| 1 | 3.965 dB | 3.960 dB | -0.005 dB |
| 2 | 2.658 dB | 2.653 dB | -0.005 dB |
| 3 | 2.237 dB | 2.240 dB | +0.003 dB |
| 4 | 1.612 dB | 1.610 dB | -0.002 dB |
| 5 | 1.393 dB | 1.393 dB | +0.000 dB |
| 6 | 1.171 dB | 1.170 dB | -0.002 dB |
| 7 | 1.389 dB | 1.407 dB | +0.018 dB |
| 8 | 0.887 dB | 0.884 dB | -0.003 dB |
| 9 | 0.825 dB | 0.824 dB | -0.001 dB |
| 10 | 0.735 dB | 0.733 dB | -0.002 dB |
| 11 | 0.752 dB | 0.752 dB | +0.001 dB |
| 12 | 0.623 dB | 0.622 dB | -0.002 dB |
| 13 | 0.597 dB | 0.596 dB | -0.001 dB |
| 14 | 0.544 dB | 0.543 dB | -0.001 dB |

The runs are /work/runs/codes/ref_0p2, held_0p8, held_0p8_trtol20 and held_1p_trtol20, and `make tolerance-codes`
repeats them.

The bench therefore runs at a fixed 0.8 ps step (max_step = 0.8p, truncation = 20), the largest of these that holds
0.05 dB. The largest step difference is always the one from code 0, whose small phasor (about 11 dB below code 1)
follows the step less like the others.

## Operating point

The deck first ran with KLU, as the earlier 16-code bench did. At tt on the nominal circuit, held at code 1, both
gmin steppings failed and the transient's own operating point stopped with a singular matrix at
xfe.xcore.x34.nr1#i1 (run /work/runs/codes/ref_0p2 before the change). KLU was dropped, and the deck starts from the
temperature sweep with Sparse, whose operating point converged in every run below.

## Code steps do not settle in 1.5 ns

The nominal stepped run (`make fitcheck`'s first run, here /work/runs/codes/nominal) read every code after a step
well above the same code held alone from the operating point (bench held, /work/runs/codes/held_0p8_trtol20 and
held_0p8_trtol20_code15), both at the bench's 0.8 ps step:

| Code | Held alone | Stepped, fit 1.5 ns after the step | Difference |
|---|---|---|---|
| 0 | -8.483 dB | -8.483 dB | 0 |
| 1 | -1.437 dB | -0.528 dB | +0.909 dB |
| 2 | 2.524 dB | 6.102 dB | +3.578 dB |
| 4 | 7.417 dB | 9.031 dB | +1.614 dB |
| 8 | 12.997 dB | 13.813 dB | +0.816 dB |
| 15 | 18.415 dB | 18.282 dB | -0.133 dB |

Code 0 is the same stretch of the same run in both. Every code step kicks the differential IF DC by several mV
(-2.9 mV after the step to code 1, +4.6 mV after the step to code 2), against an IF tone of 1 to 30 mV, and a 3 ns
fit that is a third of an IF period can't tell a decaying DC from the tone. Code 1 held for 13.8 ns and then code 2
for 13.8 ns (/work/runs/codes/settling, `python3 -m rawmix.codes settling`) show how long that lasts:

| Fit from, after the code starts | Code 1 from the operating point | Code 2 after the step from code 1 | IF DC at code 2 |
|---|---|---|---|
| 1.5 ns | -1.437 dB | 6.191 dB | 1.318 mV |
| 2.5 ns | -1.434 dB | 5.946 dB | 1.837 mV |
| 4.5 ns | -1.335 dB | 4.460 dB | 0.220 mV |
| 6.5 ns | -1.435 dB | 3.202 dB | -0.465 mV |
| 8.5 ns | -1.546 dB | 3.211 dB | -0.317 mV |
| 10.5 ns | -1.465 dB | 2.852 dB | -0.109 mV |

Code 2 held alone reads 2.524 dB with -0.074 mV of DC, so 10.5 ns after the step the reading is still 0.33 dB high.
Code 1 from the operating point stays within the fit's own scatter of about 0.1 dB (which follows the IF phase at
the window's start) from 1.5 ns on. The step that the deck can afford, 1.5 ns of settling, is therefore far too
short on this circuit, and a slot long enough for 0.05 dB would take each sample past 60,000 points. Which node
holds the slow part (the shared von and voff levels of the trim drivers, the switched slice's tail, or the IF
amplifier) has not been traced yet.

## Slices do not add within 0.05 dB

Held alone, code 0 and the single slices build code 15 to 17.951 dB, while code 15 held alone reads 18.415 dB, so
the built code is 0.46 dB low even without any code step. The slices' conversion grows with the number of units on,
so the premise that the quads, tails and loads do not move with the code holds to about 0.5 dB at full code, not
0.05 dB. The smallest step of those built codes is 0.543 dB (code 14 to 15).

## Five samples, each code held

`signoff sim signoff/rawmix.toml codes --corner tt -j 5` on commit 5bf0c29 (held deck, 2026-12-21) ran the monotonic
row's five samples. Every code's operating point converged with Sparse after dynamic gmin stepping. CPU is the
transients' alone, on a machine shared with other simulations.

| Sample | min_step_db | Built code 15 | Measured code 15 | superposition_error_db | Points | Iterations | CPU |
|---|---|---|---|---|---|---|---|
| 1 | 0.558 | 12.269 dB | 12.507 dB | 0.238 | 45,810 | 202,224 | 576 s |
| 2 | 0.532 | 17.156 dB | 17.525 dB | 0.369 | 45,811 | 203,883 | 621 s |
| 3 | 0.506 | 21.053 dB | 21.774 dB | 0.721 | 45,813 | 207,332 | 583 s |
| 4 | 0.521 | 19.317 dB | 19.691 dB | 0.373 | 45,810 | 206,001 | 583 s |
| 5 | 0.506 | 16.387 dB | 16.902 dB | 0.515 | 45,810 | 205,180 | 583 s |

The monotonic row is met on the built codes in every sample, and the superposition row is missed in every sample,
with the built code 15 always low. The nominal circuit (`--samples 0`, same commit) read a smallest step of 0.545 dB
and a built code 15 0.432 dB below the measured one. No run exceeds 7,636 points, and the five samples take 229,054.

## Five samples of the stepped deck

`signoff sim signoff/rawmix.toml codes --corner tt -j 2 --out /work/runs/codes/five` ran the monotonic row's five
samples on this deck (2026-12-21). The operating point converged in every sample with Sparse after dynamic gmin
stepping.

| Sample | min_step_db | Smallest step from code | Built code 15 | Measured code 15 | superposition_error_db | Points | Iterations | CPU |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.084 | 7 | 13.759 dB | 12.431 dB | 1.328 | 38,290 | 170,112 | 882 s |
| 2 | -0.343 | 7 | 18.603 dB | 17.374 dB | 1.229 | 38,290 | 173,318 | 601 s |
| 3 | -0.582 | 7 | 22.910 dB | 21.695 dB | 1.215 | 38,292 | 175,137 | 441 s |
| 4 | 0.066 | 7 | 20.960 dB | 19.731 dB | 1.228 | 38,290 | 174,708 | 462 s |
| 5 | -1.091 | 7 | 18.075 dB | 16.643 dB | 1.432 | 38,290 | 172,773 | 458 s |

The five samples together took 191,452 points. CPU seconds are those of a machine shared with other simulations.
Both rows miss in every sample, and the smallest step always falls from code 7 to code 8, because code 7 is built
from the stepped readings of codes 1, 2 and 4, which the code steps lift most. Those figures therefore measure the
settling of the stepped run more than the mismatch of the slices. Note also that code 15 spreads from 12.4 to
21.7 dB over the five samples, far more than the 1.5% per unit that the mismatch budget assumes.

## Every code stepped

`make fitcheck` also runs the 16-code deck (bench/tran_codes_all.sp, codes 0 to 7 and 8 to 15 in two runs of
39.8 ns, 49,802 points each, at the same 0.8 ps step) and compares its codes with those built in the nominal run
(`python3 -m rawmix.codes codes`, runs /work/runs/codes/nominal and /work/runs/codes/allcodes):

| Code | Built | Measured, stepped | Difference |
|---|---|---|---|
| 0 | -8.483 dB | -8.483 dB | 0.000 dB |
| 1 | -0.528 dB | -0.528 dB | 0.000 dB |
| 2 | 6.102 dB | 6.102 dB | 0.000 dB |
| 3 | 8.238 dB | 5.459 dB | +2.779 dB |
| 4 | 9.031 dB | 9.616 dB | -0.585 dB |
| 5 | 10.610 dB | 9.587 dB | +1.023 dB |
| 6 | 13.008 dB | 11.414 dB | +1.594 dB |
| 7 | 14.039 dB | 11.983 dB | +2.056 dB |
| 8 | 13.813 dB | 12.997 dB | +0.816 dB |
| 9 | 14.761 dB | 13.845 dB | +0.916 dB |
| 10 | 16.258 dB | 15.081 dB | +1.177 dB |
| 11 | 16.986 dB | 15.613 dB | +1.373 dB |
| 12 | 17.269 dB | 16.705 dB | +0.564 dB |
| 13 | 17.921 dB | 17.185 dB | +0.736 dB |
| 14 | 19.007 dB | 17.676 dB | +1.331 dB |
| 15 | 19.544 dB | 18.467 dB | +1.078 dB |

Codes 0 to 2 agree because they are the same stretches in both decks. Every other code misses 0.05 dB, by up to
2.78 dB at code 3, and the stepped 16 codes are not monotonic themselves (code 3 reads below code 2). Code 8, which
the second run holds from its operating point, reads exactly as code 8 held alone (12.997 dB), which agrees with
the settling run above.

## What is open

The stepped deck can't give the monotonic row a meaningful figure on this circuit, since a code step must settle for
more than 10 ns. The bench therefore holds each code from its own operating point, at 45,810 points a sample
against 38,290 for the stepped run. That removes the settling error but not the slices' own, so the built codes
carry up to about 0.7 dB of error at code 15 in the five samples, spread over the codes, against smallest steps of
0.5 dB. Which device makes the slices add short of their sum, and which node holds the slow settling after a code
step, have not been traced.
