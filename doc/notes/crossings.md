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

The LNA and the LO buffer have since been redesigned for the drawn core, and `make sensitivity` has not been run
again on them. The loswing and sparam figures of the redesigned blocks at the crossings, taken while they were
designed, are in lo-buffer-extracted-load.md and lna-gain-corners.md. The LNA's sparam runs found no operating point at either crossing at 2.375 V and 70 C, and the LO buffer's loswing
runs none at the slow one and only once in two at the fast one. The whole front end now loses it at the fast corner
as well.
