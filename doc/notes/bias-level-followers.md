# Bias levels from PMOS source followers

The plan drives the ground-referred levels (vrf 1.45 V, vquad 2.15 V, von 1.25 V, voff 1.65 V) from followers. An
npn emitter follower needs its base one VBE above the level, which for vquad is near 3 V and above the 2.375 V supply
at the slow corner. The four levels are therefore hv PMOS source followers, each with a PTAT pull-up, whose gates sit
on a flat resistor string with a small PTAT offset that cancels the followers' own temperature drift. Their output
resistance is 0.5 to 1 kohm, so vrf and voff move by up to about 50 mV as the code changes their base-current load
from 0 to 60 uA. That is inside the steering margin, and the codes bench sees it.
