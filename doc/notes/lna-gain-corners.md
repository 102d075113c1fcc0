# LNA gain over corners, into the extracted core

## Design

The LNA is two cascode stages of npn13G2 with Nx = 4. Stage 1 runs at 3.8 mA and is matched to 50 Ω through the pad by CIN, LBASE (140 pH) and LEMIT (18 pH), with 6 Ω of unbypassed degeneration (RDEG1). Its load is LLOAD1 (61.5 pH) with a 500 Ω shunt (RLOAD1), and CCOUPLE1 (about 120 fF at 94 GHz) couples it into stage 2. The 1.6 kΩ base feed of stage 2 (RBIAS2) is no longer a gain-setting shunt, because the interstage has no gain to spare. Stage 2 runs at 4.5 mA with 18 Ω of unbypassed degeneration (RDEG2). The LNA draws 8.5 mA at tt, 6.3 mA at slow and 11.9 mA at fast, since ilna is PTAT.

The output drives rfp through an L match. rfp looks into the route, the RF row feeds and the core, which is 4.6 + j1.4 Ω at 94 GHz (see lna-extracted-core-load.md). COUT (a 5 µm cap_cmim, 38 fF) is the series arm and LLOAD2 (56.5 pH) the shunt arm. By hand, the match lifts the core's resistance to about 370 Ω at load2, in parallel with the coil's own 500 Ω. LLOAD2 would resonate 51 fF at 94 GHz, and the series arm with the core behind it makes up about 40 fF of that, so the output tank is mostly fixed capacitance (MIM and extracted wiring), with a loaded Q near 6. The interstage is the opposite case. LLOAD1 tunes mostly device capacitance (Q2's collector and Q3's input seen through CCOUPLE1), and RLOAD1 with the coil's own 545 Ω holds its Q to about 7 or less.

The gain is set by the output match, by RDEG2, and by RLOAD1 as a plain scale. Flattening costs gain, and the match must find about 18.6 dB of power gain into the core, so we could not flatten much. The output response peaks near 98 GHz at tt rather than at 94 GHz, because settings of LLOAD2 and COUT that centred it gave 0.8 to 2 dB more spread between hbt_wcs and hbt_bcs. At tt the gain therefore rises from 10.4 dB at 92 GHz to 14.1 dB at 96 GHz.

## Where the spread comes from

Node voltages at 94.1 GHz, read in a scratch copy of the sparam deck on this circuit, split the step from hbt_wcs to hbt_bcs as follows (levels in dB).

| Part | tt | hbt_wcs | hbt_bcs |
|---|---|---|---|
| stage 1 emitter current, v(emitter1) over the incident wave | -4.46 | -6.19 | -2.93 |
| interstage, emitter1 to base2 | 16.52 | 16.42 | 16.09 |
| stage 2 transconductance, base2 to emitter2 | -5.41 | -6.34 | -4.57 |
| cascode and output match, emitter2 to rfp_core | 5.92 | 5.59 | 5.92 |
| lna_gain_db | 12.57 | 9.48 | 14.51 |

The tanks hardly move with the HBT corner. What moves is the current that each stage delivers. The matched input gives a collector current in proportion to fT, and stage 2's transconductance still carries its base resistance over β(f). While retuning, each dB of gain given up to degeneration in stage 2 bought about 0.7 dB less spread. A larger LEMIT lowered stage 1's share only at the cost of S11 (-6.8 dB at tt with 35 pH). The MIM corner moves the output match. At cap_bcs (MIM 10% low) the gain falls 2.3 dB, 2.0 dB of it from emitter2 to rfp_core, while cap_wcs adds 0.4 dB.

## Results

Circuit of commit d5421c8, run with `signoff sim sweeps/sensitivity.toml sparam -j 2 --out /tmp/lna/s1d` and `signoff sim signoff/rawmix.toml sparam lnastab --corner tt,slow,fast -j 2 --out /tmp/lna/s2d`. The window for lna_gain_db is 11.5 to 13.5 dB. S11 is the worst value from 92 to 96 GHz.

| Corner | lna_gain_db (dB) | S11 (dB) | In window |
|---|---|---|---|
| tt | 12.58 | -11.01 | yes |
| slow | 9.14 | -10.86 | no |
| fast | 12.51 | -10.76 | yes |
| hbt_wcs | 9.48 | -11.97 | no |
| hbt_bcs | 14.51 | -9.34 | no |
| res_wcs | 11.87 | -10.86 | yes |
| res_bcs | 13.29 | -11.15 | yes |
| cap_wcs | 13.01 | -10.26 | yes |
| cap_bcs | 10.29 | -11.67 | no |
| cold | 12.83 | -10.53 | yes |
| hot | 12.03 | -11.63 | yes |
| vdd_low | 12.49 | -11.21 | yes |
| vdd_high | 12.66 | -10.84 | yes |
| slow_cold_high | 9.40 | -10.77 | no |
| fast_hot_low | no operating point | | |
| slow_hot_low | no operating point | | |
| fast_cold_high | 12.77 | -9.34 | yes |
| hbt_wcs_passive_bcs | 8.46 | -13.36 | no |
| hbt_bcs_passive_wcs | 14.80 | -8.69 | no |

The two crossings at 2.375 V and 70 C stop in the operating point, as they did before this change, with a NaN in an npn13G2's self-heating temperature.

From 0 to 70 C at tt the gain moves from 12.83 to 12.03 dB, within ±0.40 dB of its mean. The stability factor µ from 1 to 200 GHz is at least 1.0178 at tt, 1.0183 at slow and 1.0172 at fast. The lnastab bench now loads rfp through the 20 fF route, the row feeds and the core's 244 fF and 234 fF of wiring, with RF pair replicas that carry the unit's present emitter resistors and neutralising junctions.

An operating point of the sparam deck's front end, printed from a scratch copy, puts every conducting npn13G2 of the LNA between 0.85 V and 1.34 V collector to emitter at slow and fast. QREF is diode-connected, so its VCE is its VBE.

| Device | VCE at slow | VCE at fast | IC at tt |
|---|---|---|---|
| Q1 | 0.935 V | 0.977 V | 3.78 mA |
| Q2 | 1.24 V | 1.33 V | 3.77 mA |
| Q3 | 0.925 V | 0.968 V | 4.51 mA |
| Q4 | 1.26 V | 1.34 V | 4.50 mA |
| QLEVEL1, QLEVEL2 | 1.14 to 1.15 V | 0.851 to 0.859 V | 0.086 mA |

## What still misses

The HBT corner alone still moves the gain from 9.48 to 14.51 dB. Every corner with hbt wcs or hbt bcs, and cap_bcs, falls outside 11.5 to 13.5 dB. This topology and current can't close that, because the core's 4.6 Ω load uses up the gain that resistive setting would need. Options outside the LNA are less RF wiring capacitance in the core or a shorter RF feed, so that rfp no longer looks into a near series resonance.

## After the merge

CRFM, the minus bases' decoupling, is now 12 x 12 um, which series-resonates the core's rfm tree, because a 2 pF
capacitor left the minus bases following rfp (rf-minus-bases-resonance.md). The figures above were taken before
that change and read v(rfp_core) alone. The differential drive v(rfp_core) - v(rfm_core) now reads 15.3 dB at tt and
8.1 dB at slow with the match above.

The match was then tuned again for the grounded minus bases. A sweep of COUT (4.5 to 5.5 um), LLOAD2 (50 to 64 pH)
and LLOAD1 (55 to 68 pH) in scratch copies of the sparam deck at tt and slow (commit 1a049f6, the sizes as
parameters) showed an L match sharp enough that 0.5 um of COUT moves the gain by up to 8 dB. COUT is now 4.5 um,
LLOAD2 60 pH and LLOAD1 68 pH. The differential drive over the single-factor corners and crossings, from a scratch
configuration with the sensitivity corners and the sparam deck that prints it (same commit, these sizes):

| Corner | Differential drive | S11 |
|---|---|---|
| tt | 12.44 dB | -11.16 dB |
| slow | 13.30 dB | -10.88 dB |
| hbt_wcs | 10.14 dB | -12.05 dB |
| hbt_bcs | 13.55 dB | -9.40 dB |
| cap_wcs | 17.20 dB | -10.43 dB |
| cap_bcs | 7.36 dB | -11.82 dB |
| res_wcs | 11.95 dB | -11.00 dB |
| res_bcs | 12.91 dB | -11.32 dB |
| cold | 12.75 dB | -10.66 dB |
| vdd_low | 12.40 dB | -11.37 dB |
| vdd_high | 12.48 dB | -10.99 dB |
| slow_cold_high | 13.64 dB | -10.84 dB |
| hbt_wcs_passive_bcs | 5.62 dB | -13.60 dB |
| hbt_bcs_passive_wcs | no operating point | |

The MIM corner now sets most of the spread, since both arms of the match (COUT and the core's capacitance behind
the feed) and CRFM move with it. At the locked slow corner the high MIM capacitance makes up for the slow HBTs, so
conv reads 16.29 dB at tt and 13.54 dB at slow (`signoff sim signoff/rawmix.toml conv --corner tt,slow`), but the
crossing of slow HBTs with low MIM capacitance falls to 5.6 dB of drive. A match of lower Q is the next step.
The stability factor is at least 1.0167 at tt, slow and fast (bench lnastab).

## Reproducing these figures

The Results table comes from the two `signoff sim` runs named above, on commit d5421c8. The node voltages of the
spread table, the operating point of the LNA's devices, the sweep of COUT, LLOAD2 and LLOAD1 and the differential
drive table after the merge came from scratch copies of the sparam deck and of the sensitivity configuration that
were not kept, so they can't be reproduced from the repository. `make sensitivity` runs bench sparam at every
single-factor corner and crossing on the circuit as it stands.
