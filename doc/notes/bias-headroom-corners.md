# Headroom of the unit tails and of Qhelp at the corners

## Unit tails at fast

With the chain's operating point found at fast (a variant of this circuit with `itl2=200`, `signoff sim` of bench
conv), the lowest VCE of a conducting npn13G2 was a unit tail of the core, 0.378 V (xfe.xcore.x114), and the trim
bench's runs at fast read 0.384 to 0.395 V on the same device. A tail's VCE is about vrf - vtail, since the RF pair's
VBE and the tail's own VBE nearly cancel. vrf comes from the level string, whose taps follow the rppd corner, while
vtail comes from the replica stack, so the gap shrank from 0.43 V at tt to 0.39 V at fast.

We raised vrf by 35 mV and left the other levels where they were: Rtap1 went from 24.655 to 31.385 um and Rtap2 from
28.772 to 22.042 um, so tap_voff and tap_vquad did not move. Bench conv at tt then read vce_min_v 0.464 V (0.419 V
before) and 16.26 dB (16.29 dB before), and at slow 0.501 V and 13.48 dB. The trim bench's runs at fast read 0.430 to
0.440 V.

## Qhelp at slow and 70 C

The trim bench's run at slow, 2.375 V and 70 C read 0.340 V on xfe.xbias.xqhelp, the tail base line's driver. Its
supply comes through the switch Mhelp_on and Rhelp. At that corner the 4 um switch dropped 0.27 V and Rhelp 0.75 V,
which left help_coll 0.34 V above vtail. The switch is now 16 um wide and Rhelp 18 um long (22.945 um before). The
supply sweeps of the trim bench's decks, with the new cell in place, then gave Qhelp 0.686 V at slow, 2.375 V and
70 C, 0.761 V at fast, 2.375 V and 70 C, and 0.863 V at tt (scratch copies of the trim bench's sweep decks).
Mclamp still caps its VCE at high supply.

## Reproducing these figures

The unit-tail figures come from bench conv and the trim bench and are reproduced by `signoff sim signoff/rawmix.toml
conv trim` at the corners named. The Qhelp figures came from copies of the trim bench's sweep decks that were not
kept, so they can't be reproduced as they stand. The trim bench's vce_min_v reads every conducting npn13G2 of its
runs, Qhelp among them.
