# LNA gain collapsed into the extracted core

## What was seen

With the drawn mixer core in the front end (commit 44838d4), `signoff sim signoff/rawmix.toml sparam --corner tt,slow,fast -j 2` gave an LNA gain of -0.59 dB at tt, -3.97 dB at slow and +2.49 dB at fast, against 12.6 dB at tt on the schematic core. The gain into rfp_core peaked near 77 GHz at tt, and stage 2 lost about 10 dB from load1 to rfp_core.

## Cause

rfp now looks into the 20 fF route, the RF row feeds (13.4 pH, 0.37 Ω) and the core's 244 fF of wiring with the 15 RF pair bases behind them. The feed inductance resonates in series with the core's capacitance near 69 GHz, so at 94 GHz rfp sees a low, slightly inductive impedance. A scratch deck that drove rfp with the LNA's output disconnected read 4.6 + j1.4 Ω at tt (4.4 + j1.7 Ω at hbt_wcs, 5.0 + j1.1 Ω at hbt_bcs), and v(rfp_core) was 1.56 times v(rfp). The old output stage (a 7.1 µm COUT, LLOAD2 of 44 pH and RLOAD2 as a shunt) had been tuned for a light capacitive load and delivered little power into 5 Ω.

Note that 12.5 dB at rfp_core into this load takes about 0.56 A of RF current per volt of incident wave, which is a transducer power gain near 18.6 dB before any coil loss.

## Fix

The output is now an L match. COUT, cut to about 40 fF (a 5 µm cap_cmim, see lna-output-capacitor-size.md), is the series arm and LLOAD2, raised to 56.5 pH, the shunt arm, which lifts the core's 4.6 Ω to a few hundred ohms at load2. RLOAD2 was removed, since the core's own loss now loads the tank. The rest of the retune and the figures at every corner are in lna-gain-corners.md.
