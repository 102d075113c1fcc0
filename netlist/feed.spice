* feed: one LO or RF line from the core's edge to its units, the four row trees in parallel

* The capacitance-only extraction carries the trees' capacitance but no inductance or resistance, so this
* series part goes between a block and the extracted core. Values from layout/feeds.py, typical metal.
.subckt feed near far l=13.5p r=0.37
L1 near mid {l}
R1 mid far {r}
.ends feed
