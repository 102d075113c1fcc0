# LO buffer on the extracted core

## What was seen

With the drawn core (build/extracted/mixer_core.spice and the row feeds of netlist/feed.spice) the LO buffer of
commit 44838d4 gave 0.11 V pp at the quad bases at tt (`signoff sim sweeps/sensitivity.toml loswing --corner tt`).
Its tank had been tuned for 40 fF of wire per phase.

## Cause

Each phase now carries about 190 fF of wiring and 56 fF to the other phase, on top of the 30 quad bases, all behind
13.4 pH of feed. Seen from lop, before the feed, the core reads about 1.2 + j4.2 ohm per side at 94 GHz (an AC run
with a test current between lop and lon). The 180 fF coupling capacitor, which reads about -3 ohm, took that to a
near series resonance, so the collectors saw about 1.5 ohm and the resonance of the whole network moved to 69 GHz.
The coupling capacitor's own 0.45 ohm also sat in series at that low impedance and took a large share of the power.

## Design

### Tank and coupling

The network from each collector is now a pi match:

| Element | Value | What it does |
|---|---|---|
| C12, cap_rfcmim across lop and lon | 7 x 7 um | resonates the feed's inductance against the core, so lop reads about 16 ohm per side |
| C6, C7, cap_rfcmim in series | 7 x 7 um, about -13 ohm at 94 GHz | steps the 16 ohm up to about 45 ohm at the collector |
| L1, L2, coil | 15 pH per side, centre tap at vcc | resonates the rest at the collector |
| XC8, XC9 (route to the core's edge) | 40 fF, unchanged | |

The coupling capacitor now works at a higher impedance, so its resistance costs little, and the collector swing is
about 1.35 times the quad-base swing (0.81 V pp against 0.60 V pp at tt), which is what sets the pair's VCE. A lossless
coil would give about 30% more transimpedance, so the coil's Q of 15 is now the largest loss we can still choose.
An AC run in a scratch copy of the loswing deck (LO off, a test current between the collectors) gives the
transimpedance to the quad bases at 94 GHz:

| Corner | Transimpedance (ohm) | Peak (ohm) | Peak at (GHz) |
|---|---|---|---|
| tt | 31.4 | 31.4 | 94 |
| hbt_wcs | 26.9 | 27.2 | 93 |
| hbt_bcs | 37.9 | 37.9 | 94 |
| cap_wcs | 28.1 | 31.7 | off 94 |
| cap_bcs | 27.8 | 31.0 | off 94 |
| cold | 32.5 | 32.5 | 94 |

The HBT corner moves the level (the quads' input resistance follows it) but not the tuning. The capacitor corner
detunes the network by about 1 dB, because the MIM capacitors set both the match and the resonance.

### Pair drive

The pair was not switching fully. The follower's emitter swung 0.24 V pp for 0.59 V pp at its base, since it drove
the pair's input capacitance through C4. L3 (55 pH, coil model) from the pair-base level to pair_base_p now resonates
that input, and it also feeds the base instead of R9. In the scratch deck the pair base then swings 0.51 V pp, and the quad swing rose
from 0.49 to 0.61 V pp at tt for the same currents. The follower runs at 3 mA (Q3, Nx = 8, R3 55 ohm) against 3.8 mA
before.

### Flat tail

Q1 now takes ilo (PTAT, about 100 uA at tt) with its base driven by Q8, a follower from vcc, so the base currents of
the 12.8 mA tail and the sinks no longer come out of ilo. That alone was about a quarter of ilo and followed the HBT
corner. R14 (5.4 kohm) across Q1's base and emitter draws VBE/R14 (about 160 uA) through Q8 into R1, so R1 carries
ilo plus a VBE share and sits at 0.22 V. Q2, Q3 and Q4 hang off that base line. The sizes:

| Device | Size | Reason |
|---|---|---|
| Q1 | Nx = 1 | reference at 0.1 mA |
| Q8 | Nx = 2 | carries R14's current and the base currents |
| R1 | 0.86 kohm | 0.22 V with ilo and the VBE share |
| R14 | 5.4 kohm | the VBE share that cancels ilo's PTAT slope from 0 to 70 C |
| Q2 | Nx = 10 | the pair's tail, 1.3 mA per emitter |
| R2 | 10 ohm | 0.13 V, the rest of R1's 0.22 V is the VBE step from 0.1 to 1.3 mA per emitter |
| Q4, R4 | Nx = 1, 2.2 kohm | level sink at Q1's current density, 0.1 mA |
| R15 | 2 kohm | in Q1's collector, 0.2 V off its VCE |
| R16 | 1 kohm | in Q8's collector, 0.18 V off its VCE |

ilo's node now sits one VBE higher (1.78 V at tt, 1.85 V at slow), where the bias cell's source still delivers
within 2% (a DC sweep of the ilo node against the bias cell, 1.8 V at slow costs 1.5%). Q1's collector then sits two
VBE above its emitter resistor, so R15 (2 kohm) in its collector takes 0.2 V off its VCE, and Q8's emitter sits only
1 V above ground, so R16 (1 kohm) does the same for Q8. Without them conv at tt read 1.58 V on xlo.xq1 (commit
032d699), then 1.56 V on xlo.xq8 (commit 1fc6f07).

The loswing runs below give the tail at each corner. Over temperature it reads 12.68 mA at 0 C and 12.80 mA at
27 C, and an operating point at 50 C in a scratch copy of the same deck gave 12.96 mA (70 C finds no operating point,
see below). It is flat over temperature within about 1%. It still moves -6% and +7% with the rppd corner, since ilo and VBE/R14 are both
inversely proportional to rppd, and a current made only of rppd and VBE can't be flat over that corner. Making it so
would need a second resistor type in the ratio. It moves -5% and +5% with the HBT corner, mostly through the tail's ohmic drop
at 1.3 mA per emitter, and +16% at fast_cold_high, where ilo itself is higher.

### Levels

R6 is down to 0.45 kohm, so the follower base sits 45 mV below the pair-base level. The follower emitter now swings
about 0.5 V pp, and this splits it between the follower's and its sink's VCE (1.49 and 1.39 V at vdd_high, 1.49 and
1.44 V at fast_cold_high in the scratch deck, measured on the node voltages).

## Results

`signoff sim sweeps/sensitivity.toml loswing -j 1 --out /tmp/lobuf/s_all` on commit 032d699 (every corner of the
sweep, the locked tt, slow and fast among them):

| Corner | lo_swing_vpp (V) | LO tail (mA) |
|---|---|---|
| tt | 0.599 | 12.80 |
| slow | 0.386 | 10.98 |
| fast | no operating point |  |
| hbt_wcs | 0.466 | 12.13 |
| hbt_bcs | 0.684 | 13.49 |
| res_wcs | 0.569 | 12.04 |
| res_bcs | 0.633 | 13.67 |
| cap_wcs | 0.524 | 12.80 |
| cap_bcs | 0.460 | 12.79 |
| cold | 0.611 | 12.68 |
| hot | no operating point |  |
| vdd_low | 0.584 | 12.47 |
| vdd_high | 0.615 | 13.11 |
| slow_cold_high | 0.405 | 11.47 |
| fast_hot_low | 0.493 | 14.38 |
| slow_hot_low | no operating point |  |
| fast_cold_high | 0.490 | 14.84 |
| hbt_wcs_passive_bcs | 0.435 | 12.91 |
| hbt_bcs_passive_wcs | 0.666 | 12.66 |

The pair's VCE comes from the loswing bench of commit 3f01b86 (lo_vce_p_v and lo_vce_n_v, the driven and the AC-grounded
side), run on commit 1fc6f07 with `signoff sim sweeps/sensitivity.toml loswing --corner
tt,hbt_bcs,res_bcs,vdd_high,fast_cold_high,fast_hot_low,hbt_bcs_passive_wcs,slow -j 1 --out /tmp/lobuf/s_vce`. R15 is
the only change, and it moves the swing by less than 0.003 V:

| Corner | lo_swing_vpp (V) | LO tail (mA) | VCE, driven side (V) | VCE, other side (V) |
|---|---|---|---|---|
| tt | 0.601 | 12.83 | 1.464 | 1.285 |
| slow | 0.387 | 11.01 | 1.419 | 1.346 |
| hbt_bcs | 0.686 | 13.53 | 1.458 | 1.291 |
| res_bcs | 0.635 | 13.71 | 1.477 | 1.293 |
| vdd_high | 0.616 | 13.15 | 1.476 | 1.292 |
| fast_cold_high | 0.492 | 14.87 | 1.511 | 1.348 |
| fast_hot_low | no operating point |  |  |  |
| hbt_bcs_passive_wcs | 0.668 | 12.69 | 1.362 | 1.289 |

fast_hot_low found an operating point in the first sweep but not in this one.

`signoff sim signoff/rawmix.toml conv --corner tt -j 1` on commit 0dfd63d:

| Figure | tt |
|---|---|
| lo_swing_vpp | 0.604 V |
| vce_max_v | 1.492 V (xlo.xq5, the follower) |
| vce_min_v | 0.376 V (xcore.x114) |
| power_mw | 107.5 mW |
| gain_full_db | -10.9 dB |

## Open

- The window of 0.5 to 0.75 V pp doesn't hold at slow and the hbt_wcs corners. The quads' input resistance, which
  sets the swing for a given tail current, falls with the HBT corner, and the tail itself is 6% lower at res_wcs.
  Raising the tail for slow would take the fast corners and the pair's VCE over their limits.
- The pair's driven side reaches 1.51 V of VCE at fast_cold_high, with about 1 V pp on the collectors, because cap_bcs
  lowers the pi network's step-up. cap_bcs also detunes the network (0.46 V pp at cap_bcs alone).
- The whole front end finds no operating point at 70 C with the ff corner or the typical one
  (`signoff sim signoff/rawmix.toml conv --corner fast -j 1` on commit 032d699: "trouble with xfe.xbias.xqa", the bias
  core), and the loswing sweep loses hot, fast and slow_hot_low. The previous buffer converged at fast in a scratch copy
  of the loswing deck. Each change to the LO reference (the helper, R14, the smaller
  resistors) was enough to lose it, and nodesets on the buffer's own nodes didn't bring it back. So the VCE at fast
  and the rows of conv at fast are not measured.
- The level sink Q4 on the pd edges (lo-level-pd-edge.md) is not changed, and the tail Q2 has the same hazard: at a
  small current its collector sits at vcc - 0.3 V less a small VBE, about 1.8 V above its emitter at 2.625 V. A
  cascode on a ground-referenced base would split that. `signoff sim signoff/rawmix.toml wake --corner tt -j 1` on
  commit 0dfd63d found no operating point (trouble with xwake.xbias.xqa, the copy that starts in power-down), so
  wakeup and pd_edge_vce are not measured. In power-down the ilo node now has no path to ground but Q8's base, since
  Q1 hangs below it. A 200 kohm from ilo to tail_bias did not bring the operating point back at 70 C in a scratch deck.
- The buffer draws about 16.5 mA at tt (the front end 107.5 mW in conv).
- With 0.6 V pp now reaching the quads, conv at tt reads the lowest VCE, 0.376 V, in the core (xcore.x114), and the
  full-code gain at -10.9 dB. The core's headroom table assumed a 0.15 V LO peak.

## After the merge

Three things changed around this buffer once it was merged. The bias cell pulls ilo to ground in power-down
(Moff_ilo, gated by tail_kill), which gave wake its operating point at tt again. The RF minus bases are grounded
at 94 GHz (rf-minus-bases-resonance.md), which took conv at tt from -10.9 dB to 18.24 dB and the lowest VCE to
0.416 V. R5 is 2.6 kohm, so the pair's bases sit at vcc - 0.26 V, because conv at tt then read 1.504 V on the pair
(xlo.xq6). On commit caaab53 (`signoff sim signoff/rawmix.toml conv wake --corner tt,slow,fast`):

| Figure | tt | slow | fast |
|---|---|---|---|
| gain_full_db | 18.24 dB | 8.08 dB | no operating point |
| lo_swing_vpp | 0.678 V | 0.404 V | no operating point |
| vce_max_v | 1.470 V | 1.474 V | no operating point |
| vce_min_v | 0.416 V | 0.459 V | no operating point |
| power_mw | 108.9 mW | 82.8 mW | no operating point |
| t_wake_ns | 184 ns | 225 ns | no operating point |

A version with the old reference (Q1 diode-connected, no Q8 or R14) and this tank lost the fast corner too. So did
the old buffer with only the 7 x 7 um capacitor across lop and lon added, while the old buffer with only the series
capacitors, coils and L3 changed kept it (scratch sparam decks, commit ac25043). That capacitor has no DC effect,
so the failure follows the search, not the circuit (operating-point-fast-corner.md).

Since then Q4 has got a cascode on vquad (lo-level-pd-edge.md). Q2, Q3, Q8 and Q1 still exceed 1.5 V on the pd edges.

## Reproducing these figures

The figures from `signoff sim` runs above can be run again on the commits they name. The AC run of the collectors,
the operating point at 50 C, the node voltages at fast_cold_high and the sparam decks with single changes came from
scratch copies that were not kept, so they can't be reproduced from the repository.
