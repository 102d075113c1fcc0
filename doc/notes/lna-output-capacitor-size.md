# LNA output capacitor below the rfcmim minimum

## What was seen

The first retune into the extracted core (commit 7c5f0e4) used a 4.8 µm cap_rfcmim for COUT. The kit's rfcmim PCell accepts 7 µm at least (rfcmim_minLW in sg13g2_tech.json), so that part can't be drawn.

## Cause

The L match into the core wants about 40 fF in its series arm, and a 7 µm rfcmim is near 75 fF before its feed inductance. With a 7 µm rfcmim and LLOAD2 retuned (24 to 36 pH), the gain at tt reached 12.4 dB only with RDEG2 cut to about 6 Ω, which gives up most of the flattening.

## Fix

COUT is now a 5 µm cap_cmim (38 fF), whose minimum is 1.14 µm. Its bottom plate faces load2, where LLOAD2 absorbs the plate's parasitic. Note that the cap_cmim model carries no feed inductance or substrate branch, so the drawn capacitor and its leads must be checked against the match once the LNA is laid out. A few pH in series shift the match about as much as the MIM corner does.

With COUT the other way round, the whole front end found no operating point at the hot corner (2.5 V, 70 C), with a NaN in an npn13G2's self-heating temperature. The circuit is the same either way, so this is the fragile 70 C operating point already seen at 2.375 V and 70 C, not a property of the LNA.
