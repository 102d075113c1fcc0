# LO buffer level sink on the pd edges

## Design

Q4 sinks a copy of the reference current (about 96 uA at tt) through R5 and R6 and so sets the pair-base level
(vcc - 0.26 V) and the follower-base level 45 mV below it. Both level nodes are decoupled by C1 and C2. Q4's collector
hangs below a cascode, Q9, whose base sits on vquad. vquad is the quad-base level from the bias cell (2.15 V by design,
2.21 V in the wake bench at tt) and is referred to ground. The bias cell brings vquad up before ilo flows and takes it
down only after ilo has gone (tail_run and tail_kill), so Q9 has its base whenever Q4 conducts. Q9's emitter then sits
near vquad - VBE whatever the level nodes do, and R13 (6 kohm) between Q9's emitter and Q4's collector takes a little
more off. Q4's base is fed from tail_bias through R17 (10 kohm) with C13 (about 1 pF) to ground, so its current follows
tail_bias with a 10 ns time constant. The level nodes' own time constants are unchanged.

| Device | Size | Steady VCE at tt, slow |
|---|---|---|
| Q9 | Nx = 1, base on vquad | 0.74 V, 0.65 V |
| R13 | 6 kohm, now between Q9 and Q4 | |
| R17, C13 | 10 kohm, 26 x 26 um cap_cmim | |
| Q4 | Nx = 1, unchanged | 0.59 V, 0.59 V |

The steady VCE figures come from the end of the pd-low stretch of a scratch deck that holds only bias_ptat and
lo_buffer (LO off). In that deck Q4's current falls by 0.8% (R17 drops its base current), the level moves 2.5 mV
closer to vcc, and the buffer's supply current moves from 16.338 to 16.340 mA at tt (14.126 to 14.128 mA at slow).

## What was seen

Bench wake, which releases pd with the LO off and raises it again at 1.6 us, printed 2.50 V at tt and 2.36 V at slow
on xlo.xq4 while it carried more than 10 uA (`signoff sim signoff/rawmix.toml wake --corner tt -j 1` and
`--corner slow`, commit fa0787e).

## Cause

With R13 in its collector, Q4's VCE is vcc less the drops in R5, R6, R13 and R4, and every one of them is proportional
to its current. At 10 uA that leaves about 2.4 V, and the VCE stays above 1.5 V up to about 80 uA. The decoupled level
nodes make it worse on the edges, but a slower current ramp alone can't fix it.

The second cause is the falling edge of pd itself. In a scratch deck that holds only bias_ptat and lo_buffer
(LO off, the wake bench's pd steps), the ilo node goes from 0 to 1.8 V in about 0.3 ns when the bias cell steers ilo
to the buffer. tail_bias follows within 0.1 ns, and the kick through Q4's collector-base capacitance lifts its
collector. With the cascode alone, that deck still read 1.85 V on Q4 on pd falling at tt.

## Fix

Q9 holds Q4's collector at a level that doesn't depend on Q4's own current. At 10 uA, where the probe starts to count
a device as conducting, Q4's VCE is vquad less Q9's VBE at 10 uA (about 0.73 V at tt) and R13's 60 mV. Without R13
the per-device print below read 1.497 V on Q4 at tt (commit 2906fcd), because vquad sits at 2.23 to 2.25 V on the
edges (2.21 V steady), so R13 went back in below the cascode. R17 and C13 slow Q4's base, which removes the kick.

In the bias_ptat and lo_buffer deck we also tried 1 pF and 3 pF on the ilo node to slow the whole buffer. That cures
Q4 on pd falling as well, but it holds Q8 on while tail_bias falls on pd rising and took Q8 from 1.62 to 2.32 V there
(tt), so the RC went on Q4's base only.

## Results

`signoff sim signoff/rawmix.toml wake --corner tt -j 1` and the same with `--corner slow`:

| Commit | Corner | vce_max_v | Device | wake_ns |
|---|---|---|---|---|
| fa0787e (before) | tt | 2.504 V | xlo.xq4 | 184.2 |
| fa0787e (before) | slow | 2.356 V | xlo.xq4 | 225.2 |
| 8eaa6bf (after) | tt | 2.392 V | xlo.xq2 | 188.8 |
| 8eaa6bf (after) | slow | 2.237 V | xlna.xqlevel2 | 225.2 |

The row's figure is the highest VCE over the whole front end, so it now shows the next device. The figures of every
LO buffer device come from a scratch copy of the same wake deck with one extra print per device (highest VCE while
above 10 uA, before and after 1.5 us), run on the netlists of those two commits:

| Device | tt before, fall / rise | tt after, fall / rise | slow before, fall / rise | slow after, fall / rise |
|---|---|---|---|---|
| Q4, level sink | 2.504 / 1.966 V | 1.419 / 1.433 V | 2.356 / 1.836 V | 1.374 / 1.378 V |
| Q9, cascode | | 0.946 / 0.753 V | | 0.830 / 0.659 V |
| Q2, pair tail | 2.392 / 1.520 V | 2.392 / 1.519 V | 2.166 / 1.343 V | 2.179 / 1.343 V |
| Q3, follower sink | 2.187 / 1.393 V | 2.182 / 1.393 V | 1.983 / 1.222 V | 1.987 / 1.223 V |
| Q8, base-current helper | 2.356 / 1.614 V | 2.358 / 1.633 V | 1.703 / 1.510 V | 1.699 / 1.470 V |
| Q1, reference | 1.561 / 1.471 V | 1.563 / 1.469 V | 1.614 / 1.556 V | 1.616 / 1.554 V |
| Q5, Q6, Q7 | at most 1.22 V | at most 1.22 V | at most 1.25 V | at most 1.25 V |

In steady conversion the buffer is unchanged. `signoff sim sweeps/sensitivity.toml loswing --corner tt -j 1` gave
lo_swing_vpp 0.67308 V before and 0.67298 V after, the tail 12.859 and 12.861 mA, and the pair's VCE 1.460 and 1.458 V.
`signoff sim signoff/rawmix.toml conv --corner tt -j 1` on 8eaa6bf read the same figures as the README's for the
front end before the change:

| Figure | tt |
|---|---|
| gain_full_db | 16.29 dB |
| lo_swing_vpp | 0.678 V |
| vce_max_v | 1.467 V (xlo.xq6, the LO pair) |
| vce_min_v | 0.419 V (xcore.x251) |
| power_mw | 108.9 mW |

## Open

Four more LO buffer devices exceed 1.5 V on the pd edges, and none of them is helped by a slower ramp.

- Q2 and Q3 hang one VBE below the vcc-referenced levels. While their currents are small that VBE is small too, so
  their VCE is about vcc - 0.3 V - 0.6 V, and it falls below 1.5 V only once Q2 carries a few mA. With 3 pF on the
  ilo node (a 45 ns ramp) Q2 still read 2.22 V at 10 uA at tt in the bias_ptat and lo_buffer deck. Each would need
  a cascode whose base sits about 0.8 V below vcc at every current, made from junctions rather than resistors, or
  about 1.6 V above ground (between 1.50 and 1.75 V at slow by hand estimate). Q3's cascode would also take the
  follower's 0.5 V pp of LO swing.
- Q8 feeds R14 and R1 (6.3 kohm to ground) as well as the bases, so it conducts from the first millivolts of
  tail_bias, with its collector near vcc. tail_bias moves by 1 V between Q8's first current and its steady state, so
  a cascode on a fixed base can't split Q8's VCE at both ends.
- Q1 reads 1.56 V at tt and 1.62 V at slow on pd falling, when Q8's VBE is high while it charges tail_bias. Its
  steady VCE at slow is already 1.46 V.

The wake bench at slow also reads 2.237 V on xlna.xqlevel2 in the LNA. The fast corner still finds no operating point
(operating-point-fast-corner.md). In the bias_ptat and lo_buffer deck Q4 reads 1.39 V with hbt_bcs at 2.625 V and
1.46 V at 70 C and 2.625 V. That deck reads about 65 mV below the wake bench at tt, so Q4 will sit near 1.5 V at fast.
A 50 uA bleeder from Q9's emitter to ground would raise Q9's VBE at 10 uA in Q4 by Vt ln 6 (about 45 mV), at the cost
of a smaller R5. It has not been tried.

## Reproducing these figures

The wake figures come from `signoff sim signoff/rawmix.toml wake` on the commits named, with the two-copy wake bench
of that time. The steady VCE figures and the table of every LO buffer device came from scratch decks (bias_ptat with
lo_buffer, and a copy of the wake deck with one print a device) that were not kept, so they can't be reproduced as
they stand. Bench wake now prints every conducting npn13G2 above 1.5 V on the pd edges with its current
(wake-bench-one-copy.md), which gives the devices over 1.5 V on the circuit as it stands.
