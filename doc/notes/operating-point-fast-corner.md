# Operating point lost at 2.375 V and 70 C

## What was seen

The whole front end loses its operating point at 2.375 V and 70 C at every process, and the trim bench stops there.
ngspice first fails the plain Newton, then dynamic and true gmin stepping and source stepping, and last its
transient operating point, which stops with "timestep too small" and names the bias core's xqa. On the extracted
core (commit 44838d4), `signoff sim` of bench sparam, on a copy of sweeps/sensitivity.toml with the tt corners at
2.375 V and 70 C and at 2.625 V and 0 C added, gave no operating point at fast_hot_low and slow_hot_low. It found
one at tt at 2.375 V and 70 C, at the three cold, high-supply corners, and at tt, slow and fast.

An earlier form of this failure was the wake bench's reference copy, forced with .ic on the bias core. ngspice
enforces .ic through the whole search, and the search from those nodes ran the core's HBTs into the thermal limit.
That copy now uses the nodeset in bench/bias_nodeset.inc, and bench wake runs at every corner.

## What we know

The cell has a valid state there. A 30 us supply ramp from zero with the LO off and full code (a scratch deck of the
whole front end, `tran 20n 30u 0 20n uic`) settles at fast_hot_low to the values below, which are the ones the
search finds whenever it converges. The bias cell alone, with the loads of bench biasloop, finds its operating point
without any nodeset at every corner we ran, hot and low supply included.

| Corner | Search | ilo | vtail | vrf | vquad | von | voff | Lowest VCE, LO off |
|---|---|---|---|---|---|---|---|---|
| tt (2.5 V, 27 C) | converges | 99.4 uA | 1.032 V | 1.460 V | 2.206 V | 1.248 V | 1.682 V | 0.428 V |
| slow (2.375 V, 0 C) | converges | 80.0 uA | 1.025 V | 1.497 V | 2.205 V | 1.298 V | 1.721 V | 0.469 V |
| fast (2.625 V, 70 C) | converges | 132.1 uA | 1.048 V | 1.436 V | 2.210 V | 1.206 V | 1.662 V | 0.389 V |
| tt, 2.375 V, 70 C | converges, fails at 66 and 73 C | 111.9 uA | 1.023 V | 1.443 V | 2.156 V | 1.234 V | 1.678 V | 0.413 V |
| ff, 2.375 V, 70 C | fails, values from the ramp | 125.8 uA | 1.029 V | 1.412 V | 2.137 V | 1.186 V | 1.633 V | not read |
| tt, 2.625 V, 0 C | converges | 92.0 uA | 1.037 V | 1.469 V | 2.224 V | 1.256 V | 1.685 V | 0.436 V |
| ss, 2.625 V, 0 C | converges | 82.3 uA | 1.034 V | 1.507 V | 2.260 V | 1.307 V | 1.734 V | 0.469 V |
| ff, 2.625 V, 0 C | converges | 103.6 uA | 1.041 V | 1.428 V | 2.186 V | 1.206 V | 1.638 V | 0.395 V |

ilna and iif follow ilo within 0.1%. The lowest VCE is a unit tail of the mixer core in every row.

The failure follows temperature more than supply. At tt it failed at 2.375 V and 55, 66 and 73 C, at 2.385 and
2.45 V and 70 C, and at 2.5 V and 85 C, and converged at 2.375 V and 40 C and at 2.39 and 2.4 V and 70 C.

The device that ngspice names is not the cause. The transient operating point is only the last fallback, and it
stops at xqa at every corner, tt included, for the bias cell alone too and with the self-heating of xqa turned off:
its first step from all nodes at zero fails, and the retries never recover. For the bias cell alone that fallback
converged only with the self-heating of every HBT turned off. With it off in the tail base line's three HBTs (Qdrop,
Qrep, Qhelp) the failure moved from xqa to the iif load's diode, at the moment the PTAT outputs switch from their
dump to the pins. In the whole front end it still stopped at xqa with every HBT's self-heating off.

Near the answer the search fails as well. A nodeset on the core (bench/bias_nodeset.inc), the same with vtail added,
or on all 993 nodes of the ramp's state did not let the plain Newton converge at 2.375 V and 70 C. Scratch runs that
converged more often were the mixer tails' base line vtail held by an ideal source (5 of 6 points at 2.375 V and 66
or 73 C over tt, ff and ss), every HBT without self-heating (3 of 4), and a wider switch ahead of Rhelp (3 of 6).
None of them converged everywhere, and several changes that helped at 70 C lost the operating point at fast instead,
so the search sits near its limit at every hot corner and a small change moves it either way.

A supply sweep (`dc vsup 0 2.375 0.01`) shows the core starved until about 1.75 V and then jumping to its running
state within one 10 mV step, with every tail and mirror of the chain following it. Source stepping has to cross that
fold, and it drags about 40 mA of chain current with it.

## First fix attempts

bench/bias_nodeset.inc is unchanged. Three changes of the bias cell were tried on the schematic and
each lost the operating point at the fast corner (2.625 V, 70 C), where it is found today: the output copies dumped
into an NMOS instead of a PMOS (`signoff sim signoff/rawmix.toml sparam --corner tt,slow,fast`, no operating point
at fast), a replica of the unit tail at its own current density, and a stiffer tail base line (Qhelp with four
emitters at 200 uA). The last one converged at 5 of 9 hot points against 1 of 9 before. Rhelp cut to a 0.2 V drop
with a wider switch kept tt, slow and fast and converged at 4 of 12 hot points, against 1 of 12 before, which is not
enough to keep it. The next things to try are a start-up that brings the core up continuously with the supply, so
that source stepping meets no fold, and a tail base line whose drive cannot carry the 16 tails far from their
current during the search.
ngspice's own transient operating point with a supply ramp (`optran`, tried after the classic search fails) was
run on the sparam deck of commit 7d9a9dc at 2.375 V and 70 C (scratch copies of the deck and configuration). It
returns a state, but not the same one for different steps and ramps, so it can't stand in for the search:

| optran step, length, ramp | tt | ff | ss |
|---|---|---|---|
| 10 ps, 200 ns, 100 ns | LNA 3.12 dB | -0.53 dB | not run |
| 1 ns, 30 us, 20 us | 11.78 dB | fails | not run |
| 100 ps, 3 us, 1 us | 9.84 dB | -8.10 dB | 5.71 dB |
| 200 ps, 10 us, 5 us | 9.30 dB | 11.94 dB | 5.68 dB |
| 200 ps, 30 us, 20 us | 9.30 dB | 11.94 dB | stopped |

The LNA reads 12.03 dB at 2.5 V and 70 C, so the states near 9.3 dB at tt and near 5.7 dB at ss are not the
running state. Skipping the classic search (`optran 0 0 0`) failed at the first step at every corner.

## The fast corner lost with the LO buffer for the drawn core

With the LO buffer redesigned for the extracted load (lo-buffer-extracted-load.md), the whole front end finds no
operating point at the fast corner either (conv, wake and sparam at fast on commit caaab53), while the core bench,
which has no LNA, converges there. The direct Newton iteration already reports the NaN in the self-heating
limiter, then dynamic and true gmin stepping fail. Options tried on the sparam deck at fast and at 2.375 V and
70 C (scratch copies): itl1 = 2000, gminsteps = 200, srcsteps = 200 with noopiter, rshunt = 1e9, 1e10 and 1e11,
gmin = 1e-11 and 1e-13, and ngspice's transient operating point with a 20 us supply ramp. None converged at fast.
The failure flips with components that have no DC effect (the capacitor across the LO outputs), so the search, not
the circuit, decides it, and it is listed in signoff/pending as operating_point_hot with the rows it stops.

## What the search does, and the start the trim bench now takes

Three findings, from scratch decks of bench sparam's circuit run with plain ngspice (not kept) at tt, fast and at tt,
ff and ss at 2.375 V and 70 C:

- The first Newton iteration of every operating point in this project ends in NaN, at every corner, tt included. Even
  one npn13G2 with a resistive divider beside it does it. ngspice's dynamic and true gmin stepping clear the solution
  before they start, so they recover. Its source stepping does not: its first solve, with the sources at zero, meets
  the same NaN and then steps from it, so source stepping can never succeed here.
- Below about 1.75 V the bias core had a second, starved state, which made a fold in any path up from zero supply
  (bias-start-up-starved-state.md). It is mended. A DC sweep of the supply from zero now runs to the end at every
  corner tried.
- Dynamic gmin stepping still stalls at some hot corners, at a fold of its own path (at tt, 2.375 V and 70 C it
  could not get below a gmin of 5.09e-7 S). Giving each gmin step 200 iterations (`itl2=200`, now in every
  configuration) rescued fast and ss at 2.375 V and 70 C but not tt there, and a later resistor change lost fast
  again, so it is no cure.

A DC sweep of temperature from 27 C, where the search finds the running state at every corner we ran, follows that
state to the hot or cold point in 0.5 C steps, each from the last. At ff, 2.375 V and 70 C it ended within 1 mV and
0.01 K of a supply sweep's end state at the same point (the only temperature expression in the kit's models is the
HBT transit time, which has no DC effect). Nodesets on all 1011 nodes at that end state then let the search converge
at tt, fast, tt hot, and tt, ff and ss at 2.375 V and 70 C, through dynamic or true gmin stepping.

The trim bench now starts each of its six runs this way: a `dc temp 0 T 0.5` sweep of the run's own deck, its
last point read from the ASCII raw file as nodesets on every circuit node, then the transient. It checks that the
transient starts with vtail within 2 mV of the sweep's end state, so a search that slips to another state stops the
bench.

The chain benches conv, wake, sparam and the LO swing bench take the same start through rawmix/start.py. Their first
control block (build/probe/start.ctl, written by the Makefile with the repository's path) calls it by `shell`. It
finds the deck in ngspice's input folder, runs the sweep on a copy, writes restart.sp (the deck without that block,
its own nodesets replaced by the sweep's) and the block then sources restart.sp and quits. If any step fails,
restart.sp is missing and the bench prints no figure.

The sweep now starts at 0 C. A full `make signoff` on commit 7ba915a, with the sweep from 27 C, lost every bench at
slow (ss, 2.375 V), because there the search fails at 27 C, while at 0 C it converged at tt, slow and fast. From 0 C,
bench sparam read -11.16, -10.88 and -10.85 dB at tt, slow and fast, and the trim run at slow, 2.375 V and 70 C
converged (a scratch script calling rawmix.trim_bench.run on that run's cells, not kept).

With this start, `signoff sim signoff/rawmix.toml conv wake --corner tt,fast` on commit 511cd3a gave conv at fast
(14.56 dB, 0.663 V pp of LO, VCE 0.424 to 1.571 V) and the same figures as before at tt. Bench sparam read
-10.85 dB of S11 at fast. Bench wake, which holds two copies of the front end (one in power-down, one awake as the
reference), still found no operating point at fast from the sweep's 2005 nodesets: dynamic and true gmin stepping
both failed.

The wake bench now holds one copy of the front end and makes a forced run and then the release, each from its own
sweep (wake-bench-one-copy.md). It finds both operating points at fast, where the forced run's search needed true
gmin stepping. Bench ramp shows that a slow supply ramp from zero ends on the swept state within 0.007% of every
conducting device's current at tt, slow, fast and the two hot, low-supply crossings (supply-ramp-state.md).

## Reproducing these figures

The ramp table, the optran table, the option trials and the Newton traces came from scratch decks and copies of
bench sparam that were not kept, so they can't be reproduced from the repository. Bench ramp now runs a supply ramp
from zero at every corner, and `make sensitivity` runs it at slow_hot_low and fast_hot_low (supply-ramp-state.md).
It prints the largest current difference against the swept state, not the table's levels.
