# LO amplitude loop

The loop below was built twice on the LO buffer and taken back out both times, so the buffer in the product keeps
its fixed, flat tail. At slow and 70 C neither attempt gave the quads the 0.4 V pp of row lo_swing (0.318 and
0.373 V pp, against 0.349 V pp with the fixed tail), because the pair there needs more current than the tail can
carry within the power budget at tt, and the second attempt put 1.509 V on the LO pair at fast, took 0.616 V pp
there and did not settle within 3 ns of the LO's start at tt, where the trim bench starts its reading. The sizes,
benches and runs are kept here for the next attempt, which needs a tail current that rises at the slow, hot corners
and a detector on the quad bases. The schematic, bench loloop and its rows are in the history at commit 42504a2.

## Design

In both attempts the LO buffer held its swing with a loop instead of a fixed tail. A peak detector on lop and lon is compared
with a replica follower at the quad-base level, and a two-stage error amplifier steers the flat tail current
between the LO pair and a diode to vcc. The tail (Q2) is unchanged in kind, a mirror of the flat reference, so it
is also the loop's clamp. With the LO off the detector reads no swing, the error amplifier sits on its rail and the
whole tail goes to the pair. When the LO starts, the swing overshoots on that current and the loop then pulls the
pair's share down.

Every new device takes its current from a mirror of tail_bias or from a resistor that only those mirrors draw on,
so the buffer still draws nothing in power-down. No new port or bias level is needed.

| Device | Size | Reason |
|---|---|---|
| Q10, Q11 | Nx = 1 | detector followers, bases on lop and lon, emitters on the hold node |
| C14 | cap_cmim 18 x 18 um, about 0.5 pF | hold, pole near 2.4 GHz at 0.2 mA, ripple at 188 GHz of a few mV |
| R18 | rppd 1 x 0.71 um, 0.22 kohm | set point, 44 mV at the flat 0.2 mA of Q12 |
| Q12, R19 | Nx = 2, 1.1 kohm | detector sink, 0.2 mA |
| Q13 | Nx = 1, base on vquad | replica at the density of Q10 and Q11 with no swing |
| Q14, R20 | Nx = 1, 2.2 kohm | replica sink, 0.1 mA |
| Q15, Q16, R21 | Nx = 1, 2.75 kohm tail | first stage, about 0.2 mA |
| R29, R30 | 50 kohm | across each first-stage base and emitter, so no base is open in power-down |
| R22, R23, R24 | 2.4 kohm loads, 2.2 kohm common | gain of about 9, outputs near vcc - 0.68 V for the second stage's headroom |
| Q17, Q18, Q19, R25 | Nx = 1, sink Nx = 2 with 1.1 kohm | second stage, 0.2 mA |
| R26, R27, R28 | 1 kohm loads, 3.35 kohm common | a 0.2 V range, outputs near vcc - 0.77 V when balanced |
| C15 | cap_cmim 32 x 32 um, about 1.5 pF | the loop's dominant pole, across the second stage's outputs |
| Q20 | Nx = 8 | steers the tail to the pair, and splits the tail's VCE with Q2 |
| Q21, Q22 | Nx = 4 each | steer the rest to a diode from vcc, which holds Q21 near 0.7 V |
| R2 | 20 x 0.27 um (was 0.46 um before the loop) | the clamp, 15.0 mA at tt, set by the buffer's current budget |

The set point is a flat current in an rppd. The first stage has a resistor tail, since its inputs sit only two VBE
above ground and a mirror there would have less than 0.4 V. The second stage swings 0.2 V (0.2 mA in 1 kohm), so
that Q21 turns off at the rail against the ohmic drop of Q20 at 12 mA. C15 was halved with that change to keep the
slew from the rail to the balance point about as before.

Note that the detector sits on lop and lon, ahead of the feeds, not on the quad bases. At tt lop carries 0.471 V pp
when lop_core carries 0.512 V pp, and the ratio moves with the corner.

## Benches

Bench loloop (bench/tran_lo_loop.sp) holds the whole front end with the RF port terminated, as loswing does. The LO
starts at t = 0 from the operating point, and a second source steps it 1 dB down at 3 ns, after a whole number of
LO periods. The control block cuts the quad-base swing and the current of Q20 into windows of two LO periods and
prints:

| Figure | Meaning |
|---|---|
| lo_env_vpp, lo_env_step_vpp | settled swing before the step (2.5 to 3 ns) and after it (5.5 to 6 ns) |
| lo_start_settle_ns | last window before 3 ns whose swing is off its settled value by more than 0.5% |
| lo_step_settle_ns | the same after the step, counted from 3 ns |
| lo_start_overshoot_pct | swing's highest window over its settled value, in percent |
| lo_step_overshoot_pct | pair current's overshoot past its new value, in percent of its step |
| lo_loop_settle_ns | the longer of the two settling times (row lo_loop_settle, at most 5 ns) |
| lo_vce_min_v, lo_vce_max_v | buffer devices over 5 to 6 ns, the lowest of those above 10 uA on average, and the highest |
| lo_buffer_ma | sum of the buffer's currents to ground, 5 to 6 ns |

A run takes 15,010 time points at the 0.4 ps cap. Bench loswing now reads 2.5 to 3.5 ns (8,760 points) and also
prints the second stage's differential output (lo_control_v) and the pair's share of the tail (lo_pair_ma).
lo_tail_ma is still the current of Q2, so it includes what the loop dumps.

## Results

Before the loop, on commit 481823d, `signoff sim sweeps/sensitivity.toml loswing --corner NAME -j 1 --out
/tmp/lo/base_NAME` (the runs of the crossings marked * are from doc/notes/crossings.md, commit 6879886):

| Corner | lo_swing_vpp (V) | Tail (mA) | Pair VCE, driven side (V) |
|---|---|---|---|
| tt | 0.672 | 12.84 | 1.458 |
| slow | 0.402 | 11.01 | 1.392 |
| fast | 0.659 | 15.48 | 1.563 |
| slow_hot_low | 0.349 | 11.15 | 1.416 |
| fast_hot_low | 0.620 | 14.43 | 1.524 |
| slow_cold_high * | 0.421 | | 1.408 |
| fast_cold_high * | 0.637 | | 1.565 |
| hbt_wcs_passive_bcs * | 0.498 | | 1.563 |
| hbt_bcs_passive_wcs * | 0.675 | | 1.368 |

With the loop. Commit 6dd612b is the final circuit. Commit 6a1e32b has the same circuit without R29 and R30, and
332eb4f and b222de7 have the same circuit and the same loswing deck as 6a1e32b. Each row names its run, made by
`signoff sim sweeps/sensitivity.toml BENCH --corner NAME -j 1 --out /tmp/lo/FOLDER`:

| Corner | Bench, commit, folder | Swing (V pp) | Pair current (mA) | Pair VCE (V) | Lowest VCE, buffer (V) |
|---|---|---|---|---|---|
| tt | loloop, 6dd612b, v8_loloop_tt | 0.517 | 9.88 | 1.379 | 0.484 |
| slow | loloop, 6a1e32b, v7_loloop_slow | 0.372 | 10.36 | 1.366 | 0.443 |
| slow | loswing, 332eb4f, v3_loswing_slow | 0.372 | 10.36 | 1.370 | |
| fast | loloop, b222de7, v4_loloop_fast | 0.584 | 13.41 | 1.480 | 0.503 |
| fast | loswing, 332eb4f, v3_loswing_fast | 0.584 | 13.41 | 1.485 | |
| slow_hot_low | loswing, 6dd612b, v8_loswing_slow_hot_low | 0.318 | 10.15 | 1.385 | |
| fast_hot_low | loswing, 6a1e32b, v7_loswing_fast_hot_low | 0.553 | 12.59 | 1.452 | |
| fast_cold_high | loswing, 6dd612b, v8_loswing_fast_cold_high | 0.510 | 11.43 | 1.451 | |
| hbt_wcs_passive_bcs | loswing, 6dd612b, v8_loswing_hbt_wcs_passive_bcs | 0.467 | 11.86 | 1.524 | |

slow_cold_high and hbt_bcs_passive_wcs were not run with the loop. At hbt_wcs_passive_bcs the loop sits on its
rail, and the pair still reads 1.524 V, since cap_bcs lowers the pi network's step-up.

The fast loloop run is from the deck of b222de7, which counted a device as conducting on its lowest current in the
window, and printed no buffer current. The swing of loloop is the one over 2.5 to 3 ns, before the step, and that of loswing over 2.5 to 3.5 ns. The pair's
VCE is that of the driven side (Q6), the higher one. The lowest VCE is loloop's lo_vce_min_v.

The loop's start and step, from the same loloop runs:

| Corner | Start overshoot | Start settled to 0.5% | Step settled to 0.5% | Step overshoot | Buffer current |
|---|---|---|---|---|---|
| tt | 20.7% | 2.40 ns | 1.45 ns | 1.3% | 17.27 mA |
| slow | 6.9% | 0.17 ns | 0.05 ns | 7.6% of a 0.016 mA step | 14.99 mA |
| fast (b222de7, v4_loloop_fast) | 13.6% | 0.97 ns | 1.28 ns | 2.7% | |

At slow the loop sits on its rail, so the pair current hardly moves with the step and its overshoot is a ratio of two
small numbers. The swing at slow fell 4% with the 1 dB step, where tt's moved by 0.4%.

`signoff sim signoff/rawmix.toml pd --corner fast -j 1 --out /tmp/lo/v7_pd_fast` on 6dd612b read 0.155 uA with the LO
off and 0.153 uA with it running.

### Second attempt: full tail at the rail, higher clamp

The first cut ended on its rail at slow with about 1 mA still in Q21, and its clamp gave slow less swing than the
fixed tail had. We doubled the second stage's range to 0.2 V (R26 and R27 at 1 kohm, R28 at 3.35 kohm so the
balanced outputs stay near vcc - 0.77 V), halved C15 and raised the clamp in two steps, R2 at 0.32 um (c681356) and
then 0.27 um (42504a2). Every run is `signoff sim sweeps/sensitivity.toml BENCH --corner NAME -j 1 --out
/tmp/lo2/FOLDER`, pd excepted:

| Corner | Bench, commit, folder | Swing (V pp) | Q2 (mA) | Pair (mA) | Pair VCE (V) | Lowest VCE, buffer (V) | Buffer (mA) |
|---|---|---|---|---|---|---|---|
| tt | loloop, c681356, a1_loloop_tt | 0.529 | 14.22 | 10.09 | 1.392 | 0.489 (Q20) | 18.37 |
| slow_hot_low | loswing, c681356, a1_loswing_shl | 0.360 | 12.27 | 11.91 | 1.432 | | |
| tt | loloop, 42504a2, a2_loloop_tt | 0.534 | 15.00 | 10.18 | 1.396 | 0.496 (Q20) | 19.16 |
| slow | loloop, 42504a2, a2_loloop_slow | 0.438 | 12.88 | 12.57 | 1.418 | 0.420 (Q20) | 16.54 |
| fast | loloop, 42504a2, a2_loloop_fast | 0.616 | 18.03 | 14.21 | 1.509 | 0.516 (Q20) | 22.91 |
| slow_hot_low | loswing, 42504a2, a2_loswing_shl | 0.373 | 12.91 | 12.47 | 1.447 | | |
| fast_cold_high | loswing, 42504a2, a2_loswing_fch | 0.524 | 17.53 | 11.69 | 1.465 | | |

The start and step of the same loloop runs on 42504a2:

| Corner | Start overshoot | Start settled to 0.5% | Step settled to 0.5% | Step overshoot |
|---|---|---|---|---|
| tt | 40.1% | not within 3 ns (2.99 ns printed) | 0.50 ns | 10.0% |
| slow | 7.1% | 0.49 ns | 0.14 ns | 5.8% of a 0.067 mA step |
| fast | 27.6% | 2.27 ns | 0.50 ns | 0.7% |

The bench counts the start against the mean of 2.5 to 3 ns, so 2.99 ns means that the last window before the step
is still off by more than 0.5%. On c681356 tt read the same (35.1% overshoot). The tt start is therefore longer
than 3 ns, and loloop as it stands can't say whether it is within the row's 5 ns.

`signoff sim signoff/rawmix.toml pd --corner fast -j 1 --out /tmp/lo2/a2_pd_fast` on 42504a2 read 0.155 uA with
the LO off and 0.153 uA with it running. fast_hot_low was not run on 42504a2.

The wider range works at slow, where Q21 now carries 0.21 mA of 12.9 mA, against about 1 mA before. The swing at
slow rose from 0.372 to 0.438 V pp. At slow_hot_low 0.44 mA still reaches Q21 and the swing is 0.373 V pp, so
the rail is not reached fully there either (lo_control_v 0.142 V of the 0.2 V range).

The swing at slow_hot_low is linear in the pair's current, about 30 mV per mA in every run (0.318 V at 10.15 mA,
0.360 V at 11.91 mA, 0.373 V at 12.47 mA). 0.42 V pp would need 13.9 mA in the pair, and Q2 at slow_hot_low carries
86% of its tt value, so Q2 would need about 16.2 mA at tt and the buffer about 20.4 mA, over the 19.5 mA budget.
The clamp alone can't meet the target, and a tail whose current rises at the slow, hot corners is needed.

The fast corner got worse with the higher clamp. Its loop settles at 0.616 V pp with 14.2 mA in the pair, where the
first cut held 0.584 V pp with 13.4 mA, and the pair's highest VCE is 1.509 V, over 1.5 V.

## Failures on the way

### The loop sat on its clamp

The first set point was 0.4 kohm (80 mV). Since the detector sees lop, where the swing is about 8% smaller than at
the quads, and its output rises by much less than the single-ended peak, the loop never reached its set point at tt
and left the pair on the clamp (0.60 V pp). R18 was set from two runs at 0.2 and 0.12 kohm in the core-only deck.
Those were scratch states that were not committed.

### No operating point at fast in a core-only deck

The first loloop deck was built like bench/tran_core.sp (bias cell, buffer, core, IF amplifier). At fast its
temperature sweep stopped at 0.5 C with trouble in xbias.xqa (commit 332eb4f). The deck now holds the whole front
end, which reaches fast.

### Slow is steered below its old swing

At slow the loop ends on the rail of its second stage, yet 0.94 mA of the tail still flowed in Q21 (loswing on
332eb4f), so the swing fell from 0.402 to 0.372 V pp. A 0.1 V range is not enough to turn Q21 off against the
ohmic drop of Q20 at 10 mA. We tried Q21 and Q22 at Nx = 2 with R2 at 0.36 um (fab6938) and R18 at 0.2 kohm
(6298333). At tt that loop had not settled by the step at 3 ns (0.556 V pp before the step, 0.507 V pp after), and
fast read 0.594 V pp, so the circuit went back to that of b222de7 (6a1e32b).

### Power-down current

Bench pd at fast on 6a1e32b read 158 uA (`signoff sim signoff/rawmix.toml pd --corner fast -j 1 --out
/tmp/lo/v7_pd_fast_old`), against 0.158 uA before. In power-down vquad and tail_bias are at ground, so the
first stage's bases were left open while its collectors sat at vcc through R24. Q16 then broke down and carried
158 uA with no base current, which an operating point of the pd deck with the buffer's collector currents printed
showed (a scratch copy, not kept). R29 and R30 (50 kohm) from each base to the common emitter close the base, and
the same operating point gave 2.6 pA in Q16. In normal operation they take about 16 uA from each input, the same
on both sides.

## Open

- On 42504a2 slow reads 0.438 V pp, but slow_hot_low reads 0.373 V pp, still below row lo_swing's 0.4 V and the
  0.42 V asked of this loop. Within the tt budget of 19.5 mA the clamp can't give more, so the tail's current must
  rise at the slow, hot corners by some other means.
- Fast now settles at 0.616 V pp, above the 0.57 V window, and its pair reads 1.509 V, over 1.5 V. The cause was
  not found in the time given. A lower clamp brings fast back (0.584 V pp at 0.40 um) but costs slow_hot_low.
- The tt start takes longer than 3 ns with the 0.2 V range and 1.5 pF (40% overshoot), where the first cut took
  2.40 ns. loloop should look past 3 ns at the start before the step is trusted as a settling figure.
- The loop holds a given reading of its detector, and that reading falls with temperature and moves with the
  passive corner, so on 6dd612b fast settled at 0.584 V pp and tt at 0.517 V pp. A set point that falls with temperature (for
  example a replica run at a higher density than the detector, so that it subtracts Vt ln N) and a detector on the
  quad bases themselves, through a port of the core, would both narrow the spread.
- Q8 reads 1.52 V at fast in loloop (2.625 V, 70 C), 1.514 V on 42504a2. It is not a device the loop changed.
- The tail is not cascoded from a ground-referred level. Q20 now splits the tail's VCE while converting, but on the
  pd edges its base follows the second stage's outputs up to near vcc, so Q2 still sees about vcc - 0.8 V.
- The loop's phase margin is not measured by an AC run. The step overshoot and the start are the evidence.
