# Crossed corners

The locked corners move process, supply and temperature together. The specification's ranges also allow them to
cross, so every block's shortest bench, the whole chain's conv and the supply ramp are run at six crossings by
`make crossings` (sweeps/sensitivity.toml), outside CI. The locked corners are not changed by this.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss, hbt wcs | 2.625 V | 0 C | wcs |
| fast_hot_low | ff, hbt bcs | 2.375 V | 70 C | bcs |
| slow_hot_low | ss, hbt wcs | 2.375 V | 70 C | wcs |
| fast_cold_high | ff, hbt bcs | 2.625 V | 0 C | bcs |
| hbt_wcs_passive_bcs | tt, hbt wcs | 2.5 V | 27 C | bcs |
| hbt_bcs_passive_wcs | tt, hbt bcs | 2.5 V | 27 C | wcs |

## Blocks

Every figure here comes from the circuit of commit d98445f, which is the product's circuit again after the change
of commit f147bfb was taken back out. The block benches and conv ran by the `signoff sim` commands that `make
crossings` now makes, before bench trimdrv existed, and trimdrv ran later on the same circuit
(doc/notes/trim-driver-off-level.md).

| Crossing | S11 | LNA drive into the core | Unit conversion | LO swing | LO pair VCE | IF flatness | Bias start-up | Bias loop margin | Off slice share |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | -10.87 dB | 13.00 dB | 3.50 mS | 0.421 V pp | 1.408 V | 0.054 dB | 1.000 | 109 deg | 2.11% |
| fast_hot_low | -11.38 dB | 10.69 dB | 4.23 mS | 0.620 V pp | 1.524 V | 0.052 dB | 1.000 | 113 deg | 3.60% |
| slow_hot_low | -10.26 dB | 10.78 dB | 2.89 mS | 0.349 V pp | 1.416 V | 0.063 dB | 1.000 | 111 deg | 9.46% |
| fast_cold_high | -9.39 dB | 10.32 dB | 5.03 mS | 0.637 V pp | 1.565 V | 0.038 dB | 1.000 | 110 deg | 0.82% |
| hbt_wcs_passive_bcs | -13.62 dB | 6.36 dB | 3.37 mS | 0.498 V pp | 1.563 V | 0.037 dB | 1.000 | 111 deg | 4.44% |
| hbt_bcs_passive_wcs | -8.72 dB | 17.85 dB | 4.54 mS | 0.675 V pp | 1.368 V | 0.065 dB | 1.000 | 110 deg | 1.56% |

S11 (at most -8 dB), the IF amplifier's flatness (at most 0.2 dB), the bias cell's start-up (0.98 to 1.02) and its
loop margin (at least 45 deg) hold at every crossing, and so does an off unit's feedthrough in the unit bench (0.08
to 0.74%, at most 3%). The trim driver's code pins switch at 0.32 to 0.43 of vcc at every corner and crossing where the sweep ran.

Three things miss there:

- The LO swing at the quads falls to 0.349 V pp at slow_hot_low, under the 0.4 V of row lo_swing.
- The LO pair sees 1.524 to 1.565 V at fast_hot_low, fast_cold_high and hbt_wcs_passive_bcs, over the 1.5 V of row
  vce_max, as it does at the fast corner.
- An off slice's RF pair carries 0.82 to 9.46% of its tail, over the 1% of row steer_off_share at every crossing
  but fast_cold_high, as it does at the locked corners. At slow_hot_low bench trimdrv finds no operating point past
  code3 = 1.14 V with the other pins high, in the bias core's xqa, so that share is read from the first sweep's file (trim_low.txt) at code 0 alone,
  with rawmix/post.py's pair_drops.

The LNA's drive into the core spreads from 6.4 to 17.9 dB over the HBT and passive crossings, because its L match
follows the MIM corner (lna_output_match in signoff/pending).

## The whole chain

conv ran at the crossings on the circuit of commit d98445f.

| Crossing | Full-code gain | Highest VCE | Lowest VCE | Quad-base LO swing | Supply power |
|---|---|---|---|---|---|
| slow_cold_high | 16.22 dB | 1.481 V | 0.502 V | 0.423 V pp | 94.9 mW |
| fast_hot_low | 18.16 dB | 1.531 V | 0.421 V | 0.625 V pp | 128.8 mW |
| slow_hot_low | 12.30 dB | 1.486 V | 0.456 V | 0.351 V pp | 92.8 mW |
| fast_cold_high | 18.36 dB | 1.568 V | 0.431 V | 0.642 V pp | 128.3 mW |
| hbt_wcs_passive_bcs | 9.49 dB | 1.574 V | 0.452 V | 0.501 V pp | 108.3 mW |
| hbt_bcs_passive_wcs | 26.30 dB | 1.543 V | 0.465 V | 0.681 V pp | 108.2 mW |

The full-code gain falls to 9.49 dB at hbt_wcs_passive_bcs, under the 12 dB of row gain_full, and rises to 26.3 dB
at the reverse crossing. That is the LNA's spread above, about 11.5 dB, with the mixer's and the LO's share on top.
The highest VCE is over 1.5 V at four crossings (the LO pair, as in the block table). The power row is judged at
typical only, and the fast crossings' 128 mW are listed here for the record. The lowest VCE holds 0.4 V everywhere.

## Supply ramp

The ramp from zero ends within 0.0026% (slow_hot_low) and 0.0046% (fast_hot_low) of the swept state, on the circuit
of commit d98445f, so the hot, low-supply crossings have no second state either.

## What is left

Every miss above is listed in signoff/pending under crossings_redesign, with the rows that it moves. The LO swing and
the LO pair's VCE wait for the LO amplitude loop, the LNA's spread and the gain at hbt_wcs_passive_bcs for an output
match that does not follow the MIM corner, and the off slices for a voff that sits 0.2 V above the RF bases and does not move with its load
(steer_off_share).

## Earlier runs

On the circuit of commit a7cdabb the whole front end had no operating point at 2.375 V and 70 C at either process,
a NaN in an npn13G2's self-heating limiter. Since every chain bench starts from a temperature sweep (rawmix/start.py),
`make sensitivity` on commit 6879886 found an operating point at every crossing. Its LO swing and LO pair VCE were
the same as in the table above to the last digit, and the LNA's gain (lna_gain_db of bench sparam) has since moved
by up to 1.7 dB, with RDEG2 in rhigh.
