# The RF pairs' minus bases followed rfp on the drawn core

## What was seen

With the front end on the extracted core, conv at tt gave 3.6 dB at full code (`signoff sim signoff/rawmix.toml conv
--corner tt`, commit ac25043), although the LNA read 12.6 dB into rfp_core by AC and the core bench gave 3.2 dB of
conversion from the RF pairs' bases to the loads (`signoff sim signoff/mixer_core.toml core --corner tt`). A scratch
copy of bench sparam that also printed v(rfm_core) and v(rfp_core) - v(rfm_core) at 94.1 GHz showed the minus bases
swinging in phase with rfp_core, 16.7 dB against 16.8 dB over the incident wave, so the pairs saw only 4.5 dB of
differential drive.

## Cause

The minus bases are decoupled by CRFM at the LNA, ahead of the core's rfm tree (13.4 pH), and the tree carries about
234 fF of wiring and the 15 minus bases. A 2 pF CRFM is a short at 94 GHz, so the tree's inductance sat in parallel
with that capacitance and resonated near 94 GHz. The resonance made rfm_core a high impedance, and the 90 fF of
wiring between the rfp and rfm trees and the pairs' shared emitters then carried rfp's signal onto it.

## Fix

CRFM is now 12 x 12 um (about 215 fF), which series-resonates the rfm tree at 94 GHz, so rfm_core sits at RF ground
through the tree. The same scratch deck, swept over CRFM's size at tt (commit ac25043 with the size as a parameter):

| CRFM side | rfm_core over the incident wave | Differential drive |
|---|---|---|
| 36.5 um (2 pF) | 16.7 dB | 4.5 dB |
| 11 um | -8.3 dB | 14.9 dB |
| 12 um | -15.1 dB | 15.3 dB |
| 13 um | -4.3 dB | 15.6 dB |

At slow the 12 um capacitor gives -15.9 dB at rfm_core and 8.1 dB of differential drive with the output match of
that time. The match was then tuned again (lna-gain-corners.md).

## Reproducing these figures

The conv and core figures come from the `signoff sim` runs named above. The node voltages and the sweep of CRFM came
from a scratch copy of bench sparam that was not kept, so they can't be reproduced from the repository.
