# Tail currents over the HBT corner and the tail's VCE at fast

## What was seen

The LO tail ran 8.45, 10.23 and 11.88 mA at hbt_wcs, tt and hbt_bcs, and a unit tail 0.929, 1.000 and 1.063 mA
(doc/notes/gain-sensitivity.md), although the bias core is a ΔVBE/R cell. At fast (2.625 V, 70 C) conv read the
lowest VCE of a conducting npn13G2 as 0.363 V on a unit tail, below 0.4 V, on the schematic core. On the
extracted core (commit 44838d4) `signoff sim signoff/rawmix.toml conv --corner fast -j 1` reads 0.348 V, again on a
unit tail (xfe.xcore.x114).

## Cause

The bias outputs hardly follow the HBT corner. Operating points of the whole front end with the LO off and full code
(scratch decks on commit 44838d4) gave:

| Corner | ilo | vtail | vrf | Unit tail | LO tail |
|---|---|---|---|---|---|
| hbt_wcs | 98.7 uA | 1.0325 V | 1.445 V | 0.928 mA | 8.47 mA |
| tt | 99.4 uA | 1.0317 V | 1.460 V | 0.999 mA | 10.26 mA |
| hbt_bcs | 99.8 uA | 1.0301 V | 1.468 V | 1.062 mA | 11.91 mA |

The spread comes from current density, not from the core. The LO buffer's mirror sets one emitter at 0.1 mA with
0.49 V across its resistor against ten emitters at 10 mA with 0.24 V across theirs, so the tail's VBE carries the
series resistance and high-injection terms of a dense emitter, and those follow the HBT corner. The unit tails have
the same problem in the bias cell. vtail comes from a replica at 1/20 of the tail current (Qrep at 50 uA, with the
Vt ln 20 term in its emitter resistor), while a unit tail runs one emitter at 1 mA. vtail moves only 2 mV over the
HBT corners, and the tail current moves by 7% each way. The one VBE-dependent share in the core is the level
string's current (diode current plus VBE/Rc), which moves vrf by -1.0% and +0.6%.

The tail's emitter drop is vtail less the tail's VBE, so the resistor corner cancels in it. It rises with temperature
(about 0.15 V at 27 C and 0.17 V at 70 C) and with hbt_bcs, through the replica's mismatch above. vrf is meant to be flat
over temperature, but it sits 17 mV below its tt value at 70 C (tt, 2.375 V) and 24 mV below at fast. Both take
VCE from the tail at fast, where the DC figure with the LO off is 0.389 V (0.428 V at tt).

## Fix

Not made yet. A replica at the tail's own density (Qrep at 1 mA with the tail's 2 x 0.887 um rppd, fed by a 0.95 mA
PTAT copy) gave 0.923, 0.955 and 0.978 mA over the three HBT corners in a scratch run, half of today's spread, for
1 mA more supply current and 4.6% more replica current to hold 1.0 mA at tt. Together with vrf raised by up to 2% at
tt (Rtap1 longer and Rtap2 shorter by the same length, so von, voff and vquad stay) it would give the tail about
40 mV more at fast. Each of these changes moved the whole front end's operating-point search at the hot corners
(doc/notes/operating-point-fast-corner.md), the replica losing it at fast, so neither is in until that search holds.

## Reproducing these figures

The conv figures are reproduced by `signoff sim signoff/rawmix.toml conv --corner fast`. The operating points of the
table and the run with a replica at the tail's density came from scratch decks that were not kept, so they can't be
reproduced from the repository.
