# rawmix

rawmix is a 94 GHz zero-IF receive front end for a wearable vital-sign Doppler radar on IHP SG13G2. A two-stage
cascode LNA drives a segmented double-balanced Gilbert cell, whose quads are switched by an emitter-follower-driven
LO buffer from the transmitter's VCO. The mixer's shared loads feed a DC-coupled IF amplifier, so chest-motion tones
of 30 to 300 Hz come straight out at ifp and ifn. A PTAT bias cell feeds every block and turns all of them off from
the pd pin. The gain is trimmed in production with a 4-bit code that switches binary slices of the mixer (1, 2, 4
and 8 units) on and off, and every device in the signal path is an npn13G2.

```
             30 fF pad
 rfin ──┬──[ lna ]──rf──┐
        ┴               │  +──────────────── mixer_core ──────────────────+
                        └─▶ 16 units: slices 1, 2, 4, 8 and one dummy     │
 loin ──[ lo_buffer ]══ series C ══▶ quads of every unit, at every code   │──ifm± ──[ if_amp ]── ifp, ifn
                        steer[3:0] ◀──[ trim_driver ×4 ]◀── code3..code0  │
                        +──────────────────────────────────────────────────+
 pd ──[ bias_ptat ]── bias currents and levels to every block
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 419bc6a (2026-12-22), whose reports are
build/signoff/rawmix/report.json and build/signoff/mixer_core/report.json and the run logs beside them, except
where a note names another run. The front end is judged with the drawn mixer core as extracted (capacitance only)
and the row trees' series L and R of netlist/feed.spice, and with every other block as its schematic. Worst values
are over the three corners: typical (tt, 2.5 V, 27 C), slow (ss with wcs passives and HBTs, 2.375 V, 0 C) and fast
(ff with bcs passives and HBTs, 2.625 V, 70 C). The chain benches start their operating-point search from a DC sweep
of temperature up from 0 C (rawmix/start.py), and bench ramp shows that a supply ramp from zero ends on the same
state.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Conversion gain at full code, tt (function_tt) | at least 12 dB | 18.99 dB | | | met |
| Conversion gain at full code (gain_full) | at least 12 dB | 18.99 dB | 15.43 dB | 18.81 dB | met |
| Conversion gain at full code, slow process at 2.375 V and 70 C (gain_full_slow_hot, project) | at least 12 dB | | 12.30 dB | | met |
| Trimmed gain over supply and temperature, lowest (trimmed_gain_low, note 2) | at least 8.5 dB | 9.32 dB (code 5) | 6.95 dB (code 8) | 8.58 dB (code 5) | pending |
| Trimmed gain over supply and temperature, highest (trimmed_gain_high, note 2) | at most 11.5 dB | 10.09 dB | 10.88 dB | 10.04 dB | met |
| Trimmed gain at 2.625 V and 0 C over a whole IF period at 0.2 ps (trimmed_gain_cold_high, project) | at most 11.5 dB | 9.32 dB | 10.88 dB | 8.58 dB | met |
| Monotonic gain in code over five mismatch samples (note 1) | step at least 0 dB | 0.506 dB, lowest sample | | | met |
| S11 from 92 to 96 GHz | at most -8 dB | -11.17 dB | -10.91 dB | -10.89 dB | met |
| Wake-up to 2% and 10 mV | at most 1000 ns | 183 ns | 224 ns | 163 ns | met |
| Power-down supply current, LO off and running | at most 1 uA | 0.011 uA | 0.010 uA | 0.158 uA | met |
| Supply power at tt | at most 120 mW | 108.9 mW | | | met |
| Highest VCE while converting | at most 1.5 V | 1.466 V | 1.474 V | 1.569 V (xlo.xq6) | pending |
| IF amplifier flatness, 100 MHz against 300 Hz | at most 0.2 dB | 0.052 dB | 0.054 dB | 0.052 dB | met |
| PTAT current after a slow ramp against a forced start | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| Bias loop phase margin | at least 45 deg | 110 deg | 108 deg | 114 deg | met |
| DSB NF at 1 MHz (model) | at most 12 dB | | | | pending, model not built |
| DSB NF at 100 Hz (model, stretch) | at most 20 dB | | | | not built |
| Model against transistors | at most 1 dB | | | | pending, model not built |
| LNA stability factor mu, 1 to 200 GHz (project) | above 1 | 1.017 | 1.018 | 1.017 | met |
| Lowest VCE of a conducting npn13G2, conv (project) | at least 0.4 V | 0.464 V | 0.502 V | 0.424 V | met |
| Lowest VCE of a conducting npn13G2, trim (project) | at least 0.4 V | 0.466 V | 0.439 V | 0.426 V | met |
| Quad-base LO swing (project) | at least 0.4 V | 0.677 V | 0.404 V | 0.664 V | met |
| Off-unit feedthrough (project) | at most 3% | 0.30% | 0.74% | 0.21% | met |
| Off slice's RF-pair share of its tail at code 0, bias levels through the trim driver (project, note 3) | at most 1% | 2.46% | 1.99% | 3.53% | pending |
| Highest VCE of a conducting npn13G2 on the pd edges (project) | at most 1.5 V | 2.45 V (xlo.xq8) | 2.24 V (xlna.xqlevel2) | 2.61 V (xlo.xq2) | pending |
| Supply ramp from zero against the swept state (project) | at most 2% | 0.005% | 0.00001% | 0.007% | met |
| Code 15 built from the single slices against measured, five samples (project, note 1) | at most 0.05 dB | 0.72 dB, worst sample | | | pending |
| Time points of one conv run (project) | at most 60,000 | 42,516 | 42,516 | 42,516 | met |
| Time points of one pd run (project) | at most 60,000 | 8,269 | 8,269 | 8,269 | met |

The drawn core (signoff/mixer_core.toml) passes DRC and LVS, and its planted crossed-LO fault fails LVS. Its own row,
the core's conversion gain at full code with the LO buffer and the IF amplifier around it (at least 2 dB), reads
3.21 dB at tt, 0.78 dB at slow and 4.55 dB at fast, so it is missed at slow.

In this revision every block's shortest bench, conv and the supply ramp ran at the six crossings of the
specification's ranges (`make crossings`, doc/notes/crossings.md). The trim driver got a bench of its own (trimdrv),
which found the off slices leaking (note 3). At the crossings full code falls to 9.49 dB where slow HBTs meet fast
passives, the LO swing to 0.349 V pp at the slow process, 2.375 V and 70 C, and the LO pair reaches 1.57 V. Each is
listed in signoff/pending.

Before that, the slow process was run hot. Bench conv also runs at the slow process, 2.375 V and 70 C, where full
code had read 9.69 dB, and the trim bench reads its cold, high-supply drift point over one whole IF period at a 0.2 ps
step. To hold 12 dB there, the IF amplifier now gives 2.5 dB and the LNA's stage-2 degeneration is rhigh, whose fall
with temperature holds the LNA's drive at tt within 0.08 dB from 0 to 70 C. The LNA's two-section output match, the
LO amplitude loop and a cut of the supply term in the bias cell were tried and taken back out
(doc/notes/slow-process-gain.md).

Note 1: the codes bench holds code 0, the four single slices and code 15, each from its own operating point, and
builds the other codes from the slices' IF phasors (doc/notes/codes-bench.md). The smallest built step was 0.506 to
0.558 dB over the five samples. The built code 15 lies 0.24 to 0.72 dB below the measured one, so the slices do not
add within the 0.05 dB that the superposition row asks, and the built steps carry that error. `make mismatch` runs
30 samples (doc/notes/codes-mismatch.md).

Note 2: the trim bench chose code 5 at tt (19.01 and 13.77 dB at codes 15 and 8), code 8 at slow (14.81 and 9.64 dB)
and code 5 at fast (18.31 and 13.13 dB). The chosen code then read, at 2.375 V and 0 C, 2.625 V and 0 C, 2.375 V and
70 C, 2.625 V and 70 C: 9.42, 9.32, 9.44 and 10.09 dB at tt, 9.91, 10.88, 6.95 and 8.01 dB at slow, and 8.65, 8.58,
9.40 and 10.04 dB at fast. The point at 2.625 V and 0 C is read over one whole IF period at a 0.2 ps step, the others
by a 3 ns fit at 0.4 ps. At slow the gain falls 2.69 dB below the fit's 27 C value at 2.375 V and 70 C.

Note 3: bench trimdrv runs the bias cell, the four trim drivers and the core's 16 units at DC. voff sits only 121 to
137 mV above the RF bases at code 0, not the 0.2 V planned, so an off RF pair carries 2.0 to 3.5% of its tail at the
locked corners and 9.5% at the slow process, 2.375 V and 70 C, and converts about as much. Raising voff removed the
leak and brought the superposition error to 0.053 dB, but moved the slow corner's trimmed code and failed two rows
that are met here, so it was taken back out (doc/notes/trim-driver-off-level.md).

CI's cost is budgeted in transient time points of the 94 GHz chain, which do not depend on the machine. The CI run
above took 40 min 6 s and 230 CPU minutes on 8 cores, with 959,872 time points of 94 GHz chain transient and none
over 59,508 in one run. That is just over the 40 minutes that CI is held to on this machine and over its 200 CPU
minutes. The last clean-clone run, of commit 40fbde3, took 45 min 58 s and 275 CPU minutes with the same points, and
CI would take about two hours on 2 cores (doc/notes/simulation-cost.md). What is open, and why, is
listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.375 to 2.625 V | single supply |
| gnd | supply | 0 V | ground and substrate |
| rfin | input | 92 to 96 GHz | single-ended RF behind the 30 fF pad, from a 50 ohm source |
| loin | input | 94 GHz, 0 dBm available from 50 ohm | LO from the shared VCO, terminated in 50 ohm on chip |
| ifp, ifn | output | DC-coupled, common mode near 1.2 V | differential IF into 1 pF per side and 10 kohm between them |
| pd | input | CMOS at vcc levels | high powers the front end down |
| code3..code0 | input | CMOS at vcc levels | trim code, code3 switches the 8-unit slice |

The gain is trimmed at 27 C and 2.5 V. Measure the conversion gain at code 15 and at code 8, then run
`python3 -m rawmix.trim --full DB --code8 DB`, which fits the voltage gain as a straight line in the number of units
on and prints the code nearest 10 dB. It refuses a code-8 gain that is not below the full-code gain and a target
outside the reachable range.

## Blocks

| Block | View | Current at tt |
|---|---|---|
| bias_ptat | xschem, design/bias_ptat.sch | 1.0 mA |
| lna | xschem, design/lna.sch | 8.5 mA |
| lo_buffer | xschem, design/lo_buffer.sch | 16.5 mA |
| mixer_unit | xschem, design/mixer_unit.sch | 1.0 mA each, 15 on |
| trim_driver | xschem, design/trim_driver.sch | leakage only |
| if_amp | xschem, design/if_amp.sch | 2.9 mA |
| mixer_core | SPICE, netlist/mixer_core.spice, and drawn in Magic, layout/mixer_core.tcl | 15 mA |
| feed | SPICE, netlist/feed.spice: the series L and R of the core's LO and RF trees | |
| rawmix_fe | SPICE, netlist/rawmix_fe.spice | |

The currents are those of the block benches at the typical corner. The hv MOS in the schematics give no junction
areas of their own, and the kit's model then computes as, ad, ps and pd from w and ng. The design notes in doc/notes/ record each design
failure met on the way, with its cause and fix, and doc/design_review.rst the review of the plan.

## Set-up and use

The machine needs the EDA tools and the kit that the chip image carries: ngspice, xschem, Magic, netgen, KLayout with
its Python module, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which the project needs and does not ship.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

On a fresh machine, from the top of a clone:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, netlists every schematic, draws the core, and simulates the whole front end at the typical corner (bench `conv`, 42,516 time points on one core), printing its figures |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |

`make typical` took 10 min 42 s of wall time and 10 min 40 s of CPU on one core of the machine that made the
figures above (commit af5e61d, 2026-12-21, with other simulations running beside it), whose transient cost 13.4 ms a
time point. A slower machine of this kind took 17 CPU minutes for the same bench on an earlier commit, about 24 ms a
time point.

`.ci/run` calls `make check` and prints `signoff/pending`. Single benches run while designing with
`signoff sim signoff/rawmix.toml BENCH --corner tt`. Longer runs are make targets whose results are recorded in
doc/notes/:

| Target | What it runs |
|---|---|
| `make layout` | draws mixer_core in Magic and writes its GDS and the schematic that LVS holds it to |
| `make sensitivity` | each corner factor alone and the crossings on the LNA's gain, the unit's conversion, the LO swing and the trim driver's split |
| `make crossings` | every block's shortest bench, conv and bench ramp at the crossings of the specification's ranges (doc/notes/crossings.md) |
| `make tolerance` | conv at tt with other integration methods and step controls, and saved from 0.1 ns for its settling; the pd bench's LO-on run for 25 ns at every corner and the window that it sets; the codes bench's step control against a 0.2 ps run (`make tolerance-codes`) |
| `make fitcheck` | the codes bench's nominal run against all 16 codes stepped, the settling after a code step, and static runs of codes 1, 8 and 15 |
| `make codes`, `make mismatch` | the codes bench's five samples, and its 30-sample mismatch run |
| `make trim-settling` | the trim bench's settling after the code step and after a supply step |

## Layout of the repository

| Path | Holds |
|---|---|
| design/ | xschem leaf schematics and the coil symbol |
| netlist/ | coil model, feed model, mixer_core and rawmix_fe in SPICE |
| layout/ | the Magic script of mixer_core, its EXTBlock fix, the feed measurement and the plot of the layout |
| bench/ | ngspice testbenches |
| rawmix/ | trim script, waveform measurements, the phasor sum of the codes, the trim, wake and ramp benches, the start from a temperature sweep and the runs' cost, in Python |
| sweeps/ | configurations of the runs kept out of CI (stepped and static codes, trim settling, sensitivity and crossings) |
| tests/ | pytest, tests/cases, tests/faults with planted-fault patches |
| signoff/ | rawmix.toml and mixer_core.toml, the locked limits files and pending |
| doc/ | design review table and design notes |
