# LNA output in two L sections

## Design

The LNA's output now reaches the core through two L sections. The lower section is the RF row feed itself (13.4 pH,
0.373 Ω) as the series arm and CSHUNT, an 18.8 µm cap_cmim from rfp to ground, as the shunt arm. The upper section is
COUT (5.2 µm cap_cmim, about 41 fF) in series from load2 to rfp with LLOAD2 (70 pH) as the shunt arm at load2. Stage 2's
degeneration RDEG2 is now rhigh instead of rppd, and LLOAD1 went from 68 to 69 pH. Everything else in the LNA is as it
was, and the rfm side (RRFM, CRFM of 12 x 12 µm) is untouched.

| Device | Before | Now | Reason |
|---|---|---|---|
| CSHUNT | none | cap_cmim 18.8 x 18.8 µm, about 530 fF | shunt arm of the lower section, with the 20 fF route |
| COUT | cap_cmim 4.5 µm | cap_cmim 5.2 µm | series arm of the upper section |
| LLOAD2 | 60 pH | 70 pH | shunt arm of the upper section, also takes Q4's collector capacitance |
| RDEG2 | rppd 11 x 0.51 µm, 18 Ω | rhigh 40 x 0.41 µm, 18 Ω at 27 C | falls by 15% from 0 to 70 C, so stage 2 gains when hot |
| LLOAD1 | 68 pH | 69 pH | interstage centre after the new load on Q3 |

The old single section lifted the core to a few hundred ohms with a series arm whose Q works out by hand near
90, which is why 0.5 µm of COUT moved the gain by 8 dB and the drive followed the MIM corner.

### What rfp really looks into

The plan assumed 4.6 + j1.4 Ω at rfp. That figure was read while CRFM was still 2 pF and the minus bases followed rfp. With the
minus bases held at RF ground by the series-resonant CRFM, the feed and core together read 0.56 + j2.95 Ω at 94 GHz at
tt (0.64 + j3.05 Ω at slow, 0.71 + j3.12 Ω at slow_hot_low), taken as v(rfp) over the feed's own branch current in
scratch copies of the sparam deck. The core alone is close to a capacitor (about -j4.95 Ω with 0.19 Ω behind it), and
the feed's 0.373 Ω is most of the loss. The load therefore has a Q of about 5 of its own, and no series element at rfp
can lower that. So we used the feed's inductance as the lower section's series arm, and CSHUNT resonates it up to about
16 Ω at rfp. COUT and LLOAD2 were sized by hand to take 16 Ω to about 120 Ω at load2 with a Q near 2.5, then trimmed in
the scratch decks. A third section would be needed to bring both Q values down to 3 or below.

## Results

Circuit of commit a72441f, run with `signoff sim sweeps/sensitivity.toml sparam -j 2 --out /tmp/lna/final1` and
`signoff sim signoff/rawmix.toml lnastab --corner tt,slow,fast -j 2 --out /tmp/lna/stab1`. Drive is lna_drive_db, the
differential voltage rfp_core - rfm_core at 94.1 GHz over the incident wave. Ripple is lna_drive_ripple_db, the largest
minus the smallest drive from 92 to 96 GHz. S11 is the worst value over the same band.

| Corner | Drive (dB) | Ripple (dB) | S11 (dB) |
|---|---|---|---|
| tt | 17.99 | 3.13 | -11.21 |
| slow | 13.84 | 1.49 | -10.93 |
| fast | 21.42 | 1.19 | -10.96 |
| hbt_wcs | 14.18 | 1.67 | -12.00 |
| hbt_bcs | 20.44 | 3.64 | -9.44 |
| res_wcs | 16.85 | 3.23 | -11.02 |
| res_bcs | 19.18 | 2.98 | -11.39 |
| cap_wcs | 19.23 | 1.99 | -10.44 |
| cap_bcs | 16.93 | 1.52 | -11.90 |
| cold | 18.08 | 3.35 | -10.70 |
| hot | 17.63 | 2.69 | -11.87 |
| vdd_low | 17.88 | 3.07 | -11.42 |
| vdd_high | 18.10 | 3.18 | -11.04 |
| slow_cold_high | 14.21 | 1.41 | -10.88 |
| fast_hot_low | 21.14 | 1.18 | -11.46 |
| slow_hot_low | 11.65 | 2.16 | -10.30 |
| fast_cold_high | 21.18 | 1.17 | -9.44 |
| hbt_wcs_passive_bcs | 14.17 | 1.14 | -13.50 |
| hbt_bcs_passive_wcs | 20.81 | 4.16 | -8.76 |

The stability factor µ from 1 to 200 GHz is at least 1.0030 at tt, 1.0029 at slow and 1.0032 at fast, lower than the
1.017 of the old match. That margin is thin, and a change to the output or the interstage should rerun lnastab.

The baseline, on the old match with the new prints (commit ecbd90f), came from `signoff sim sweeps/sensitivity.toml
sparam --corner C1,C2 -j 2 --out /tmp/lna/baseN` with tt and slow in base1, slow_hot_low and cap_wcs in base2, cap_bcs
and hbt_wcs_passive_bcs in base3, cold and hot in base4.

| Corner | Drive, old (dB) | Ripple, old (dB) | S11, old (dB) | Drive, new (dB) |
|---|---|---|---|---|
| tt | 12.43 | 6.52 | -11.16 | 17.99 |
| slow | 13.26 | 1.60 | -10.88 | 13.84 |
| slow_hot_low | 10.69 | 1.45 | -10.26 | 11.65 |
| cap_wcs | 17.18 | 3.64 | -10.43 | 19.23 |
| cap_bcs | 7.34 | 5.22 | -11.82 | 16.93 |
| hbt_wcs_passive_bcs | 5.59 | 4.88 | -13.59 | 14.17 |
| cold | 12.73 | 6.64 | -10.66 | 18.08 |
| hot | 11.82 | 6.27 | -11.82 | 17.63 |

### Against the targets

| Target | Figure | Status |
|---|---|---|
| slow against slow_hot_low within 0.7 dB | 13.84 and 11.65 dB, 2.19 dB apart (2.57 dB before) | missed |
| cold against hot at tt within 0.7 dB | 18.08 and 17.63 dB, 0.45 dB apart | met |
| tt from 12.5 to 14 dB | 17.99 dB | missed, high |
| at least 11 dB at every locked corner and crossing | lowest 11.65 dB (slow_hot_low) | met |
| slow_hot_low at least 12.5 dB | 11.65 dB | missed |
| cap_wcs against cap_bcs within 1.5 dB | 19.23 and 16.93 dB, 2.30 dB apart (9.84 dB before) | missed |
| hbt_wcs_passive_bcs from 10.5 to 16 dB | 14.17 dB | met |
| hbt_bcs_passive_wcs from 10.5 to 16 dB | 20.81 dB | missed, high |
| ripple at tt at most 1.5 dB | 3.13 dB | missed |
| S11 at most -8 dB at every corner | worst -8.76 dB (hbt_bcs_passive_wcs) | met |
| S11 at most -9.5 dB at tt, slow and fast | -11.21, -10.93 and -10.96 dB | met |
| µ above 1 at tt, slow and fast | at least 1.0029 | met |

### Operating point

Bench sparam now also prints the LNA's VCE and the current in each stage's load coil from an operating point ahead
of its AC run. Commit 25a60af, `signoff sim sweeps/sensitivity.toml sparam --corner slow,fast -j 2 --out
/tmp/lna/vce1` and `signoff sim sweeps/sensitivity.toml sparam --corner tt -j 1 --out /tmp/lna/vce2`, whose drive, ripple
and S11 match the Results table. Every conducting npn13G2 of the LNA sits between 0.86 and 1.35 V. QREF is
diode-connected, so its VCE is its VBE.

| Device | tt | slow | fast |
|---|---|---|---|
| Q1 | 0.982 V | 0.934 V | 0.984 V |
| Q2 | 1.269 V | 1.239 V | 1.320 V |
| Q3 | 0.973 V | 0.926 V | 0.973 V |
| Q4 | 1.284 V | 1.250 V | 1.341 V |
| QLEVEL1 | 1.069 V | 1.149 V | 0.872 V |
| QLEVEL2 | 1.062 V | 1.143 V | 0.860 V |
| stage 1 current | 3.74 mA | 2.80 mA | 5.24 mA |
| stage 2 current | 4.52 mA | 3.24 mA | 6.73 mA |

RDEG2 is 18 Ω at 27 C as before, so the LNA's current at tt is unchanged (8.5 mA with its bias branches). At fast the
two stages draw 12.0 mA, against 11.9 mA for the whole LNA before (lna-gain-corners.md), because the rhigh resistor is
lower at 70 C.

## Where the temperature loss comes from

Node voltages at 94.1 GHz over the incident wave, read in scratch copies of the sparam deck on an all-rppd version of
this match (RDEG2 still rppd), split the step from slow to slow_hot_low as follows.

| Part | slow | slow_hot_low | Change |
|---|---|---|---|
| stage 1 emitter, v(emitter1) | -6.11 dB | -7.16 dB | -1.05 dB |
| interstage, emitter1 to load1 | 20.01 dB | 19.35 dB | -0.66 dB |
| stage 2 input, load1 to emitter2 | -7.67 dB | -8.12 dB | -0.45 dB |
| output, emitter2 to drive | 8.51 dB | 7.76 dB | -0.75 dB |
| drive | 14.74 dB | 11.83 dB | -2.91 dB |

The loss is spread over both stages and the output, and it is a loss of magnitude more than a shift of the tuning.
Moving LLOAD1 from 64 to 71 pH changed the step by less than 0.3 dB. The rhigh degeneration in stage 2 took back about
0.7 dB of it. A 30 Ω or 40 Ω rhigh RDEG2 (with RMIRROR2 cut to hold 4.5 mA) brought the step to 1.47 and 1.22 dB, but
cost 2.1 and 3.6 dB of drive at slow_hot_low, and an rsil RLOAD1 (positive temperature coefficient) gave nothing, because
its own capacitance detuned the interstage.

## What still misses

The drive spreads over 9.8 dB across the corners (11.65 to 21.42 dB), and most of that now comes from the stages, not
the match. tt, slow and slow_hot_low differ by more than the 1.5 dB between the 12.5 and 14 dB window, so no match
alone meets both the tt window and 12.5 dB at slow_hot_low. Closing it needs a stage-2 gain that holds over the HBT
corner and temperature (more degeneration with more current, or a bias that rises faster than PTAT in the LNA), after
which the output match should be centred a little lower to flatten tt. The tt response still peaks near 96.7 GHz.

## Reproducing these figures

The Results tables come from the `signoff sim` runs named above. The impedance at rfp, the node-voltage split and the
sweeps of LLOAD1, RDEG2 and RLOAD1 came from scratch copies of the sparam deck that were not kept, so they can't be
reproduced from the repository.

## Back to one section, with RDEG2 kept in rhigh

The two sections were taken out again in commit 9d1b45e. The chain's code is chosen at each process, so what the
trim rows need from the LNA is a drive that holds over temperature and supply, and what gain_full_slow_hot needs is
drive at slow_hot_low compared with the other corners. The two sections lifted tt by 5.6 dB and slow_hot_low by only
1.0 dB, which would have pushed the trimmed code at tt and fast down to about 4, where one code step is 2 dB.
The single section with the rhigh RDEG2 keeps the old level and most of the temperature gain. Commit 9d1b45e,
`signoff sim sweeps/sensitivity.toml sparam --corner tt,slow,slow_hot_low,fast,cold,hot -j 3`, against the old match
with rppd RDEG2 (the baseline table above):

| Corner | Drive, rppd RDEG2 (dB) | Drive, rhigh RDEG2 (dB) | S11 (dB) |
|---|---|---|---|
| tt | 12.43 | 12.64 | -11.16 |
| slow | 13.26 | 12.72 | -10.91 |
| slow_hot_low | 10.69 | 10.79 | -10.26 |
| fast | | 10.73 | -10.85 |
| cold | 12.73 | 12.60 | -10.65 |
| hot | 11.82 | 12.52 | -11.85 |

From 0 to 70 C the drive now falls 0.08 dB at tt (0.91 dB before) and 1.93 dB at the slow process (2.57 dB before).
The MIM corner still moves the single section as before (lna_output_match in signoff/pending).

