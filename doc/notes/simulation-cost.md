# Simulation cost of the whole chain

## Budget

CI's cost is counted in transient time points of the 94 GHz chain, which do not depend on the machine, while CPU
time differs by three to four times between machines of this kind. Every LO bench ends its control block with
`rusage totiter traniter tranpoints trantime`, and rawmix/cost.py turns those lines into the figures tran_points,
tran_points_max, tran_iterations, iterations and tran_cpu_s (a command bench sums its runs). The budget is at most
850,000 points for today's benches, which leaves about 150,000 for the model bench and its fault within 1,000,000,
and no single ngspice run over 60,000. The project rows points_conv and points_pd hold the second limit in CI for
the two deck benches that run at every corner. The trim bench prints tran_points_max over its runs, and the codes
bench's runs are a sixth of a sample each.

| Bench | Runs in CI | Time points a run | 94 GHz points in CI |
|---|---|---|---|
| conv | 3 corners | 42,516 | 127,548 |
| trim | 3 corners, 5 runs each | 30,392 (code step), 15,073 (each drift point) | 272,057 |
| codes | 5 samples, 6 runs each | 7,635 | 229,054 |
| pd and its fault pd_vcc_leak | 6 | 8,269 (LO off and on) | 49,614 |
| core (mixer_core) | 3 corners | 35,260 | 105,780 |
| all | | at most 42,516 | 784,053 |

wake, its fault and ramp run with the LO off (19,100 and 8,000 points a corner, with 0.1 ns and 1 ns steps) and are
left out of the 94 GHz count. Their points are in the table below.

## The clean-clone CI runs

`.ci/run` on a clean clone of commit 419bc6a with an empty HOME (`env -i` with PATH, HOME, CI and PDK_ROOT only), on
8 cores with nothing else running, 2026-12-22: 40 min 6 s of wall time and 230 min 28 s of user CPU (bash's
`time`), SIGNOFF OPEN for both configurations. The 94 GHz chain took 959,872 time points, with the trim bench's
whole-period drift point (59,508) the longest single run, so CI is over its 40 minutes, its 200 CPU minutes and the
850,000 points planned for today's benches. The trim bench's three corners (135,119 points each, 22 to 24 CPU minutes
a corner) are the longest serial chain. The table is the output of `python3 -m rawmix.cost build/signoff/rawmix
build/signoff/mixer_core` on that run. Bench trimdrv is a DC bench and has no transient points.

| Run | Time points | Longest run | Newton iterations | CPU s |
|---|---|---|---|---|
| faults/bias_startup_open_wake/run/spec/wake/fast | 19,064 | 18,050 | 40,719 | 92 |
| faults/bias_startup_open_wake/run/spec/wake/slow | 19,047 | 18,033 | 39,210 | 114 |
| faults/bias_startup_open_wake/run/spec/wake/tt | 19,065 | 18,051 | 40,784 | 105 |
| faults/pd_vcc_leak/run/spec/pd/fast | 8,269 | 8,269 | 22,284 | 58 |
| faults/pd_vcc_leak/run/spec/pd/slow | 8,269 | 8,269 | 22,284 | 55 |
| faults/pd_vcc_leak/run/spec/pd/tt | 8,269 | 8,269 | 22,284 | 68 |
| spec/codes/tt_sample_1 | 45,810 | 7,635 | 202,139 | 596 |
| spec/codes/tt_sample_2 | 45,811 | 7,636 | 203,900 | 577 |
| spec/codes/tt_sample_3 | 45,812 | 7,636 | 207,280 | 508 |
| spec/codes/tt_sample_4 | 45,810 | 7,635 | 206,075 | 536 |
| spec/codes/tt_sample_5 | 45,810 | 7,635 | 205,141 | 473 |
| spec/conv/fast | 42,516 | 42,516 | 156,383 | 584 |
| spec/conv/slow | 42,516 | 42,516 | 184,279 | 517 |
| spec/conv/slow_temp_70 | 42,516 | 42,516 | 161,077 | 443 |
| spec/conv/tt | 42,516 | 42,516 | 162,594 | 503 |
| spec/pd/fast | 8,269 | 8,269 | 22,284 | 64 |
| spec/pd/slow | 8,269 | 8,269 | 22,284 | 48 |
| spec/pd/tt | 8,269 | 8,269 | 22,284 | 53 |
| spec/ramp/fast | 8,018 | 8,018 | 21,718 | 43 |
| spec/ramp/slow | 8,027 | 8,027 | 20,789 | 43 |
| spec/ramp/tt | 8,023 | 8,023 | 21,293 | 44 |
| spec/trim/fast | 135,123 | 59,508 | 514,541 | 1344 |
| spec/trim/slow | 135,119 | 59,508 | 491,723 | 1431 |
| spec/trim/tt | 135,119 | 59,508 | 516,409 | 1434 |
| spec/trimdrv/fast | 0 | 0 | 0 | 0 |
| spec/trimdrv/slow | 0 | 0 | 0 | 0 |
| spec/trimdrv/tt | 0 | 0 | 0 | 0 |
| spec/wake/fast | 19,152 | 18,138 | 43,182 | 113 |
| spec/wake/slow | 19,124 | 18,110 | 42,184 | 99 |
| spec/wake/tt | 19,137 | 18,123 | 42,103 | 95 |
| spec/core/fast | 35,260 | 35,260 | 130,155 | 494 |
| spec/core/slow | 35,260 | 35,260 | 148,225 | 395 |
| spec/core/tt | 35,260 | 35,260 | 133,149 | 357 |
| all | 1,098,529 | 59,508 | 4,068,756 | 11284 |

A clean-clone run of commit c28c8c4, whose benches are those of 419bc6a, took 42 min 25 s and 251 min 27 s of user
CPU, SIGNOFF OPEN for both configurations. Those 2 min 20 s over the 40 minutes come with the same time points, so
the wall time moves by a few minutes between runs of the same benches here, and CI sits on its 40-minute limit
(signoff/pending, ci_time).

The last clean-clone run, of commit 40fbde3 (bench trimdrv without its extra operating point, the same time
points, 1,098,529 in all and 959,872 of the 94 GHz chain), took 45 min 58 s and 275 min 2 s of user CPU on 8 cores,
SIGNOFF OPEN for both configurations, with no bench at its time limit. CI is therefore over its 40 minutes and
200 CPU minutes on this machine by the same points.

The run of commit f147bfb before it, on the same machine with a few DC runs of bench trimdrv beside it, took 64 min
27 s and 254 CPU minutes. Its slow trim corner ran code 9 instead of 8, and its points were not tabled.

The run of commit 779661c with an empty HOME (`env -i` with PATH, HOME, CI and PDK_ROOT only), on
8 cores with nothing else running, 2026-12-21: 37 min 34 s of wall time and 241 min 12 s of user CPU (bash's
`time`), SIGNOFF OPEN for both configurations. That is within the 40 minutes that CI is held to on this machine and
within the budget in points, but over the 200 CPU minutes. The table is the output of `python3 -m rawmix.cost
build/signoff/rawmix build/signoff/mixer_core` on that run. CPU is the transients' alone, 195 minutes in all. The
temperature sweeps, the operating-point searches, KLayout's DRC and the Python and xschem steps make up the rest.

| Run | Time points | Longest run | Newton iterations | CPU s |
|---|---|---|---|---|
| faults/bias_startup_open_wake/run/spec/wake/fast | 19,064 | 18,050 | 40,720 | 114 |
| faults/bias_startup_open_wake/run/spec/wake/slow | 19,047 | 18,033 | 39,210 | 103 |
| faults/bias_startup_open_wake/run/spec/wake/tt | 19,065 | 18,051 | 40,784 | 93 |
| faults/pd_vcc_leak/run/spec/pd/fast | 8,269 | 8,269 | 22,286 | 55 |
| faults/pd_vcc_leak/run/spec/pd/slow | 8,269 | 8,269 | 22,284 | 70 |
| faults/pd_vcc_leak/run/spec/pd/tt | 8,269 | 8,269 | 22,284 | 61 |
| spec/codes/tt_sample_1 | 45,810 | 7,635 | 202,224 | 697 |
| spec/codes/tt_sample_2 | 45,811 | 7,636 | 203,883 | 729 |
| spec/codes/tt_sample_3 | 45,813 | 7,636 | 207,332 | 655 |
| spec/codes/tt_sample_4 | 45,810 | 7,635 | 206,001 | 690 |
| spec/codes/tt_sample_5 | 45,810 | 7,635 | 205,180 | 650 |
| spec/conv/fast | 42,516 | 42,516 | 156,463 | 655 |
| spec/conv/slow | 42,516 | 42,516 | 184,349 | 610 |
| spec/conv/tt | 42,516 | 42,516 | 162,559 | 564 |
| spec/pd/fast | 8,269 | 8,269 | 22,284 | 78 |
| spec/pd/slow | 8,269 | 8,269 | 22,284 | 75 |
| spec/pd/tt | 8,269 | 8,269 | 22,284 | 70 |
| spec/ramp/fast | 8,018 | 8,018 | 21,708 | 67 |
| spec/ramp/slow | 8,027 | 8,027 | 20,793 | 65 |
| spec/ramp/tt | 8,023 | 8,023 | 21,290 | 68 |
| spec/trim/fast | 90,689 | 30,396 | 358,044 | 1213 |
| spec/trim/slow | 90,684 | 30,392 | 365,754 | 1296 |
| spec/trim/tt | 90,684 | 30,392 | 359,169 | 1176 |
| spec/wake/fast | 19,146 | 18,132 | 43,152 | 145 |
| spec/wake/slow | 19,124 | 18,110 | 42,183 | 127 |
| spec/wake/tt | 19,137 | 18,123 | 42,102 | 123 |
| spec/core/fast | 35,260 | 35,260 | 130,205 | 510 |
| spec/core/slow | 35,260 | 35,260 | 148,229 | 502 |
| spec/core/tt | 35,260 | 35,260 | 133,141 | 446 |
| all | 922,704 | 42,516 | 3,468,181 | 11707 |

The run before it, of commit 3b83c93, gave the same points and figures in 46 min 9 s and 241 min 48 s. There
signoff started the benches in the order of signoff/rawmix.toml on 6 cores, conv and trim first, so codes samples 4
and 5 started only when the trim corners ended, 23 minutes in, and finished at 38 minutes, ahead of the faults'
7 minutes. Commit 779661c lists the trim and codes benches first and runs the front end's configuration on every
core, while the drawn core's takes two more until it ends after about 17 minutes. The transients' CPU rose from 178
to 195 minutes with the cores shared that way, and the whole run's CPU stayed the same.

On a machine of this kind with 2 cores the same 241 CPU minutes would take about two hours, and on one that is
slower per point longer still, so CI does not yet fit CI's 120 minutes everywhere (signoff/pending, ci_time).

## Step control of the codes bench

The codes bench's figure is a step between codes, in which the warp of trapezoidal integration at a larger step is
common to every code, so it may take a larger step cap where its code steps stay within 0.05 dB of a 0.2 ps run.
`make tolerance-codes` (part of `make tolerance`) holds code 0 and the four single slices one to a run at tt and
compares the built code steps of each setting with those of the 0.2 ps run (runs of commit 53be584, 2026-12-21,
doc/notes/codes-bench.md has every step):

| Step control | Points a run | Largest step difference | Verdict |
|---|---|---|---|
| 0.2 ps cap (reference) | 38,008 | | |
| 0.8 ps cap, trtol 7 | 13,233 to 15,744 | -0.197 dB (code 3 to 4) | over 0.05 dB |
| 0.8 ps cap, trtol 20 | 9,510 | -0.046 dB (code 0 to 1) | within 0.05 dB |
| 1 ps cap, trtol 20 | 7,640 | -0.091 dB (code 0 to 1) | over 0.05 dB |

With trtol 7 the error control shortens some steps, so the warp differs from code to code. With trtol 20 every step
sits at the cap. The codes bench runs at a fixed 0.8 ps step. The benches that read an absolute gain (conv, trim,
core) keep the 0.4 ps cap, since the warp there is the gain's own error (see Integration method and step below).

## Power-down window

The pd bench's LO-on reading dips below zero as the LO starts, overshoots and then falls slowly. `make tolerance`
runs the LO-on run for 25 ns at every corner (0.45 ps steps, to stay within 60,000 points) and `python3 -m
rawmix.pd_window` picks the earliest 0.5 ns window (47 LO periods) from which every window of that length reads
within 0.02 uA of the 25 ns run's average over 20 to 25 ns and above zero. On the circuit of commit af5e61d the late
averages were 0.1575, 0.0127 and 0.0114 uA at fast, tt and slow, and the window is 1.8 to 2.3 ns, which read 0.1535,
0.0033 and 0.0003 uA there. The bench, at its 0.4 ps step, then read 0.158, 0.0067 and 0.0037 uA (`signoff sim
signoff/rawmix.toml pd --corner tt,slow,fast` on the tree of commit e21052b). The window must read above zero because the row
takes a supply current of zero or below for a missing sign. The run stops at 2.3 ns, 8,269 points with the LO-off
run, against 25,000 for the LO-on run before.

## Earlier circuits

The sections below were written for earlier states of the benches and are kept for their measurements. Where they
say that the codes bench is out of CI, that the pd bench reads from 6 to 10 ns, or that KLU serves the codes bench,
the sections above supersede them. The KLU operating point of the five samples and the pd windows of commit 33cdb4c
came from scratch decks that were not kept, so they can't be reproduced. The pd windows are measured again by
`make tolerance`, and the codes bench now runs with Sparse.

### What was seen

The first whole-chain run of bench `conv` at the typical corner (30 ns of 94 GHz transient) took 13 min 40 s of CPU
on one thread, which is 27 CPU seconds per simulated nanosecond against the 6 s that the plan had assumed. At that
rate the codes bench (195 ns a sample, 5 samples) needed 88 CPU minutes a sample, so it was kept out of CI, and CI
still took 52 minutes on 8 cores and 277 CPU minutes (clean clone of commit a448bd0).

### Cause

The chain holds 211 npn13G2, about 140 rppd resistors (the kit's r3_cmc OSDI model) and about 65 hv MOS (PSP 103
OSDI). Small testbenches of each device on this machine gave 5.2 us per npn13G2, 1.7 us per rppd and 5.7 us per MOS
for each Newton iteration. The 94 GHz LO holds the step near 0.4 ps whatever step is asked for, and the chain needs
about four iterations a point. The benches also ran longer than they needed: conv settled for 15 ns, and the codes
bench read every code over a whole 10 ns IF period.

### Fix

Every bench was cut to the time that its settling needs, and each code is read by a fit of DC, in-phase and
quadrature at 100 MHz over 3 ns (`rawmix.measure.fit_tone`), which first averages over one LO period so that the
LO and its harmonics do not leak into the fit.

| Bench | Simulated time | Runs in CI |
|---|---|---|
| conv | 17 ns: code 15 to 14 ns, read over the IF period from 4 ns, then code 0 | 3 corners |
| codes | 76.7 ns: 3 ns, then 16 codes of 4.6 ns (1.5 ns settle, 3 ns fit, half an LO period of margin) | none, `make codes` |
| trim | six runs of 7.5 ns (fit from 4 ns), one after another | 3 corners |
| core (mixer_core) | 14.1 ns, read over the IF period from 4 ns | 3 corners |

#### Cost of the codes bench

The nominal codes run of `make fitcheck` (76.7 ns, KLU, Gear) took about 50 minutes on one core while four to six
other simulations shared the machine, about 39 CPU seconds per simulated nanosecond. Five samples then cost about
250 CPU minutes, as much as the rest of the sign-off together, and one sample is twice the 25 CPU minutes allowed a
run. A profile of 0.3 ns of the chain (ngspice's rusage) put 63% of the transient time in loading the matrix, that
is evaluating the devices, for 3680 equations and about 3.8 Newton iterations a time point, so the solver is not
where the time goes. The codes bench therefore stays out of CI again, runs as `make codes` (five samples) and `make
mismatch` (thirty), and the monotonic row is listed in signoff/pending.

#### Settling

A run of conv at tt saved from 0.1 ns (Gear, schematic core of commit 92bc03a; `make tolerance` repeats it as its
first run), and `rawmix.measure.settling` fitted successive 3 ns windows of the IF from 0.11 ns:

| Window from | DC (mV) | IF amplitude (mV) | Gain (dB) |
|---|---|---|---|
| 0.11 ns | 25.44 | 22.72 | 17.13 |
| 3.11 ns | 28.20 | 17.79 | 15.00 |
| 6.11 ns | 28.10 | 17.74 | 14.98 |
| 9.11 ns | 28.21 | 17.67 | 14.95 |

The windows from 3.11 and 6.11 ns agree (0.03 dB, 0.10 mV of DC against 0.18 mV allowed), so the chain has settled
within about 3 ns at full code. conv's whole-period reading from 4 to 14 ns gave 14.97 dB, against 14.96 dB from 15
to 25 ns in the first circuit's 30 ns run. Fits of 3 ns windows stepped by 0.5 ns through the settled stretch scatter
by -0.12 to +0.11 dB around the whole-period reading. That scatter follows the IF phase at which the window
starts, and fitting the second and third IF harmonics as well made it several times larger, so it is kept as the
fit's error on this chain.

#### Looser time-step control

The two looser settings that had cut the step count by 30% were measured against the 0.4 ps run (Gear, same
circuit):

| Setting | Mean step | Gain at full code | LO swing |
|---|---|---|---|
| step cap 0.4 ps (reference) | 0.40 ps | 14.97 dB | 0.686 V pp |
| step cap 2 ps, trtol = 20 | 1.02 ps | 4.77 dB | 0.406 V pp |
| step cap 2 ps, reltol = 3e-3 | about 1 ps | 3.70 dB | 0.376 V pp |

Gear integration damps a 94 GHz resonance when it takes only ten steps a period, so both settings are far outside
the 0.05 dB that would allow them, and every bench keeps tran's step at 0.4 ps.

#### Integration method and step

The same chain (schematic core, conv at tt) was run with Gear and with trapezoidal integration at two step caps:

| Method | Step cap | Gain at full code |
|---|---|---|
| Gear | 0.4 ps | 14.97 dB |
| Gear | 0.2 ps | 15.60 dB |
| trapezoidal | 2 ps | 15.51 dB |
| trapezoidal | 0.4 ps | 15.74 dB |
| trapezoidal | 0.2 ps | 15.67 dB |

Gear's numerical damping takes 0.6 dB off the 94 GHz tanks at a 0.4 ps step, while trapezoidal integration at 0.4
ps lies within 0.1 dB of both 0.2 ps runs, at the same cost. The benches that run the LO therefore use trapezoidal
integration at a 0.4 ps cap, and the others keep the configuration's Gear. These runs were made on the schematic
core of commit 92bc03a with the method changed in a copy of the conv deck. conv now takes the method as a parameter
(gear = 1), and `make tolerance` repeats them on the current circuit.

#### Codes read by fit against static runs

`make fitcheck` ran the codes bench's nominal stepped run and static runs of codes 1, 8 and 15 read by whole-period
Fourier (bench static, 14 ns), all at tt on the schematic core with the estimated wire loads of that time:

| Code | Stepped, by fit | Static, by Fourier | Difference |
|---|---|---|---|
| 1 | -9.366 dB | -9.357 dB | -0.009 dB |
| 8 | 9.175 dB | 9.040 dB | +0.135 dB |
| 15 | 14.989 dB | 14.970 dB | +0.019 dB |

Codes 1 and 15 agree within 0.05 dB, code 8 does not. Code 8 follows the step from code 7, which switches every
slice and moves the IF's DC from 12.4 to 15.0 mV, and the fit's scatter with the IF phase reaches 0.1 dB on its own,
so 1.5 ns of settle and a 3 ns fit do not give 0.05 dB at every code. The smallest step of the run was 0.59 dB (code
13 to 14), far above both errors, so the monotonic row is still read by the fit, and the miss at code 8 is listed in
signoff/pending.

#### KLU

KLU's operating point fails where Sparse's succeeds. At the fast corner the whole chain stopped with "singular
matrix" at a unit's tail emitter after a NaN in an npn13G2's self-heating limiter, also with noopiter,
gminsteps = 100, srcsteps = 50 or rshunt = 1e9, with the bias core's nodeset, and when a Sparse operating point was
run first in the same deck (a transient redoes its own). The extracted core's bench failed at tt too, singular at
the internal noise node of an hv PMOS (PSP) and at an npn13G2's emitter during gmin stepping. ngspice voids a run on
that error, so a bench can't fall back to Sparse. KLU therefore serves only the codes bench, which runs at tt, where
the operating point converged for the nominal circuit and each of the five mismatch samples (a scratch deck that
ran the operating point alone with the row's sample seeds, not kept). Every other transient keeps Sparse.

#### Power-down bench

The power-down bench's LO-on run was 25 ns long and read from 20 ns. A run of 25 ns at fast on commit 33cdb4c
(scratch deck, the pd deck's LO-on run with averages over successive windows) gave 0.213, 0.211, 0.202, 0.193 and
0.181 uA over 2 to 4, 4 to 6, 6 to 8, 8 to 10 and 10 to 15 ns, and 0.170 and 0.164 uA over 15 to 20 and 20 to 25 ns.
The reading falls slowly after the LO starts and is far below the 1 uA limit, so an early window reads high. The
run now stops at 10 ns and averages over the 376 LO periods from 6 ns, which saves 15 ns of 94 GHz transient in
each of its six runs (three corners and the planted leak).

#### CI

`.ci/run` on a clean clone of commit 279f410 with an empty HOME took 77 minutes and 264 CPU minutes on 8 cores
(2026-12-20), with the codes bench out, while other simulations ran beside it at low priority for most of the run.
The rawmix spec step alone took 43 minutes and mixer_core's configuration 13. That is over both the 40 minutes and
the 250 CPU minutes that CI is held to. The power-down bench (25 ns with the LO running, about 15 CPU minutes a
corner, three corners and three more for its planted fault) and the trim bench are the longest after the codes bench.

`.ci/run` on clean clones of commits 379e509, 49a1fd7, decc8c2 and f8ab7c7 with an empty HOME took 8 minutes and
44 CPU minutes on 8 cores each, with nothing else running, but only because the chain benches stopped at the fast
corner and the trim bench at 70 C.

`.ci/run` on a clean clone of commit 637f9fb with an empty HOME took 22 min 52 s of wall time and 109 min 24 s of
user CPU on 8 cores (bash's `time`, 2026-12-20), with nothing else running. Every bench of both configurations ran to
its end, with the start from a temperature sweep, except bench wake at fast, which stops at its operating point, and
its planted fault there. The rawmix spec step took 15 minutes, its faults 8, and mixer_core's configuration about 12
beside them. That is within the 40 minutes and 250 CPU minutes that CI is held to, but the codes bench is still out:
its five samples would add about 250 CPU minutes.

A second run, on a clean clone of commit 26bc8ae (which changes only documents and the crossings' pending text from
637f9fb), gave the same figures in 18 min 22 s of wall time and 84 min 12 s of user CPU, with nothing else running.

A third run, on a clean clone of commit 955bda2 (one ngspice runner shared by the start and the trim bench, a test
that types its raw file into a temporary folder, bench comments), gave the same figures in 21 min 48 s of wall time
and 98 min 8 s of user CPU on 8 cores, with nothing else running. That is the last CI run, within the 40 minutes.
