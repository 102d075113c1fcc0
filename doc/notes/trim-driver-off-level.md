# Off slices leaked through a low off level

A slice is switched off by its trim driver, which puts voff on the bases of the slice's bypass pairs. The bypass
pair then takes the tail current away from the RF pair, and the off unit should convert nothing. The plan put voff
0.2 V above the RF pairs' bases, which by its arithmetic splits the tail about 800 to 1 at 70 C.

## What we saw

The trim driver had no bench of its own, so we added bench trimdrv (bench/dc_trim_driver.sp). It runs the bias
cell, the four trim drivers and the core's 16 units as schematics, with the RF and LO bases fed from their levels
through the LNA's and the LO buffer's bias resistors. It sweeps code3 at DC, first with the other pins low and then
with them high, so the first sweep starts at code 0 and the second ends at full code, and then code0 with the other
pins high, which starts at code 14. rawmix/post.py (trim_driver)
reads each slice's split from the drops on the unit's matched emitter resistors, so the rppd corner drops out.

On the circuit of commit d98445f, which is the product's circuit again (`signoff sim sweeps/sensitivity.toml
trimdrv`, bench of this revision), an off RF pair carries far more than planned. The bypass VCE is the lower of the
off units' at code 0 and of the 1-unit slice's at code 14, where voff carries the least load and sits highest.

| Corner | Off RF pair share | voff above the RF bases | Bypass VCE, lowest |
|---|---|---|---|
| tt | 2.46% | 128 mV | 0.534 V |
| slow | 1.99% | 121 mV | 0.489 V |
| fast | 3.53% | 137 mV | 0.563 V |
| hot (tt, 70 C) | 5.71% | 119 mV | 0.514 V |
| hbt_wcs_passive_bcs | 4.44% | 113 mV | 0.511 V |
| slow_hot_low | 9.46% | 98 mV | |

At slow_hot_low the second sweep stops at code3 = 1.14 V in the bias core's xqa, and the third at its first point,
so that row is read from the first sweep's file alone (code 0, with rawmix/post.py's pair_drops) and no VCE is
printed. Row steer_off_share, at most 1% at the locked corners, is therefore missed and listed in signoff/pending.

The cause is the level string. vrf was raised by about 35 mV earlier, to keep the unit tails above 0.4 V at fast,
by moving length from Rtap2 to Rtap1. That lifted vrf and left voff where it was, so the gap between them shrank
from the planned 0.2 V to 98 to 144 mV.

The leak matters for gain, not only for feedthrough. An off RF pair converts about as much as its share of the
tail: with 2.46% at tt, 15 off units against one on unit put code 0 about 11 dB below code 1, which is what the
codes bench reads (doc/notes/codes-bench.md). Row unit_feedthrough did not see this, because the unit bench drives
its unit from ideal levels 0.2 V apart. The leak also rises steeply with temperature, so it gives the lower codes an
unplanned positive temperature coefficient that moves with the process (1.2% at 0 C and 5.7% at 70 C at tt).

## The fix we tried

Commit f147bfb gave Rtap2 10 um of Rtap3's length (32.042 and 70.898 um), so voff rose by about 70 mV and vquad did
not move. In bench trimdrv (run on that circuit with this revision's bench) the off share fell to 0.13 to 0.43% at
the locked corners and 1.95% at slow_hot_low:

| Corner | Off RF pair share | voff above the RF bases | Bypass VCE, lowest |
|---|---|---|---|
| tt | 0.21% | 196 mV | 0.465 V |
| slow | 0.13% | 188 mV | 0.422 V |
| fast | 0.43% | 205 mV | 0.493 V |
| hot (tt, 70 C) | 0.82% | 183 mV | 0.445 V |
| hbt_wcs_passive_bcs | 0.45% | 178 mV | 0.443 V |
| slow_hot_low | 1.95% | 154 mV | 0.361 V |

A clean-clone `.ci/run` of f147bfb (2026-12-22, 64 min 27 s of wall time and 254 CPU minutes on 8 cores) showed
what the leak had been doing. Code 0 fell to 19 to 28 dB below code 1 in the five codes samples, the superposition
error fell from 0.24 to 0.72 dB to 0.005 to 0.053 dB, and the smallest code step rose to 0.557 dB. The trim bench
chose code 5 at tt (8.69 to 9.35 dB over supply and temperature), code 6 at fast (9.97 to 10.99 dB) and code 9 at
slow (7.86 to 11.87 dB). But that run failed two rows that had been met:

- trimmed_gain_high and trimmed_gain_cold_high at slow, 11.869 dB at 2.625 V and 0 C. Without the leak, code 8's
  gain at 27 C fell from 9.64 to 9.50 dB, and the fit put code 9 at 10.49 dB, 0.01 dB nearer 10 dB than code 8. The
  slow process drifts 4.0 dB over supply and temperature at code 9, more than the 3 dB window, so whichever code is
  chosen there misses one of the two rows.
- vce_min_trim at slow, 0.369 V on a bypass device of the 2-unit slice (xfe.xcore.x221) at 2.375 V and 70 C with
  code 9. With only six units off, voff sat at 1.768 V, against 1.730 V at code 0 in bench trimdrv, because its
  follower's current rises as the bypass bases draw less. The bench then read only code 0, and it now reads code 14
  too (0.361 V at slow_hot_low on that circuit).

So the change was taken back out, and the leak stays listed under steer_off_share with these figures. The next
attempt needs a voff follower whose level its load does not move, so that voff can sit 0.2 V above the RF bases at
code 0 and still leave 0.4 V on the bypass pairs at code 14, and a slow-process drift that one code can hold.
