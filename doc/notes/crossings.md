# Crossed corners

The locked corners move process, supply and temperature together. The specification's ranges also allow them to
cross, so each block's shortest bench was run once at six crossings, outside CI, by `make sensitivity`
(sweeps/sensitivity.toml). The LNA, mixer unit and LO rows come from its first part, on the circuit of commit
92bc03a (doc/notes/gain-sensitivity.md). The IF amplifier and bias rows come from its second part, on the circuit
of commit a7cdabb, whose IF amplifier and bias cell are unchanged from 92bc03a.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_cold_high | ss, hbt wcs | 2.625 V | 0 C | wcs |
| fast_hot_low | ff, hbt bcs | 2.375 V | 70 C | bcs |
| slow_hot_low | ss, hbt wcs | 2.375 V | 70 C | wcs |
| fast_cold_high | ff, hbt bcs | 2.625 V | 0 C | bcs |
| hbt_wcs_passive_bcs | tt, hbt wcs | 2.5 V | 27 C | bcs |
| hbt_bcs_passive_wcs | tt, hbt bcs | 2.5 V | 27 C | wcs |

| Crossing | LNA gain | Unit conversion | LO swing | IF flatness | Bias start-up | Bias loop margin |
|---|---|---|---|---|---|---|
| slow_cold_high | 7.45 dB | 3.50 mS | 0.447 V pp | 0.061 dB | 1.000 | 109 deg |
| fast_hot_low | no op | 4.23 mS | no op | 0.061 dB | 1.000 | 112 deg |
| slow_hot_low | no op | 2.89 mS | no op | 0.068 dB | 1.000 | 111 deg |
| fast_cold_high | 14.94 dB | 5.03 mS | 0.712 V pp | 0.049 dB | 1.000 | 110 deg |
| hbt_wcs_passive_bcs | 7.11 dB | 3.37 mS | 0.446 V pp | 0.048 dB | 1.000 | 111 deg |
| hbt_bcs_passive_wcs | 17.59 dB | 4.54 mS | 0.941 V pp | 0.069 dB | 1.000 | 109 deg |

The IF amplifier (flatness limit 0.2 dB) and the bias cell (start-up ratio 0.98 to 1.02, margin at least 45 deg)
hold at every crossing. Two things fail there. The whole front end loses its operating point at 2.375 V and 70 C at
either process (a NaN in an npn13G2's self-heating limiter), although the bias cell alone starts there. The LNA and
LO spread follows the HBT corner, as at the locked corners: 7.1 to 17.6 dB of LNA gain and 0.45 to 0.94 V pp of LO
swing. Both are open in signoff/pending under the rows they move (gain_full and the trim rows). The trim driver has
no bench of its own and is covered only by the chain benches.

## Run on the circuit of commit 6879886

`make sensitivity` on commit 6879886 (2026-12-20), with every chain bench starting from the temperature sweep, found
an operating point at every corner and crossing. The first table above is from an earlier circuit. These are the
crossings now, with S11 (limit -8 dB) and the LO pair's VCE on its two sides (lo_vce_p_v and lo_vce_n_v of bench
loswing, limit 1.5 V) added.

| Crossing | LNA gain | S11 | Unit conversion | LO swing | LO pair VCE | IF flatness | Bias start-up | Bias loop margin |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 13.16 dB | -10.84 dB | 3.50 mS | 0.421 V pp | 1.408 V | 0.061 dB | 1.000 | 109 deg |
| fast_hot_low | 9.34 dB | -11.33 dB | 4.23 mS | 0.620 V pp | 1.524 V | 0.061 dB | 1.000 | 113 deg |
| slow_hot_low | 10.25 dB | -10.26 dB | 2.89 mS | 0.349 V pp | 1.416 V | 0.068 dB | 1.000 | 111 deg |
| fast_cold_high | 9.84 dB | -9.38 dB | 5.03 mS | 0.637 V pp | 1.565 V | 0.049 dB | 1.000 | 110 deg |
| hbt_wcs_passive_bcs | 5.94 dB | -13.59 dB | 3.37 mS | 0.498 V pp | 1.563 V | 0.048 dB | 1.000 | 111 deg |
| hbt_bcs_passive_wcs | 18.03 dB | -8.73 dB | 4.54 mS | 0.675 V pp | 1.368 V | 0.069 dB | 1.000 | 110 deg |

The IF amplifier, the bias cell and S11 hold at every crossing. Three things miss there, all listed in
signoff/pending under crossings_redesign:

- The LO swing at the quads falls to 0.349 V pp at slow_hot_low, under the 0.4 V of row lo_swing.
- The LO pair sees 1.524 to 1.565 V at fast_hot_low, fast_cold_high and hbt_wcs_passive_bcs (and 1.539 V at
  cap_bcs, 1.563 V at fast), over the 1.5 V of row vce_max, as at the fast corner.
- The LNA's gain into the core runs from 5.9 to 18.0 dB across the HBT and passive crossings, because its L match
  follows the MIM corner (lna_output_match).
