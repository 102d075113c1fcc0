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

The figures below come from `.ci/run` on a clean clone of commit 279f410 (2026-12-20), whose reports are
build/signoff/rawmix/spec/values.csv and build/signoff/mixer_core/spec/values.csv and the run logs beside them,
except where a note names another run. The front end is judged on the schematics, with the mixer core as its
schematic and estimated wire loads (see the drawn core below). The benches that run the LO use trapezoidal
integration, which reads the full-code gain 0.8 dB above the Gear runs of the first circuit
(doc/notes/simulation-cost.md). Worst values are over the three corners: typical (tt, 2.5 V, 27 C), slow (ss with
wcs passives and HBTs, 2.375 V, 0 C) and fast (ff with bcs passives and HBTs, 2.625 V, 70 C).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Conversion gain at full code, tt (function_tt) | at least 12 dB | 15.74 dB | | | met |
| Conversion gain at full code (gain_full) | at least 12 dB | 15.74 dB | 8.58 dB | 19.39 dB | missed at slow, pending |
| Trimmed gain over supply and temperature (note 2) | 8.5 to 11.5 dB | code 8: 9.91 dB at 2.375 V and 0 C, 8.02 dB at 2.375 V and 70 C, the 2.625 V and 0 C run loses its operating point | trim refuses (7.76 dB at code 15) | code 6: 10.61 dB at 2.375 V and 0 C, the 2.375 V and 70 C run loses its operating point | pending |
| Monotonic gain in code over mismatch | step at least 0 dB | 0.59 dB without mismatch (note 1) | | | pending, not in CI |
| S11 from 92 to 96 GHz | at most -8 dB | -11.3 dB | -10.5 dB | -11.3 dB | met |
| Wake-up to 2% and 10 mV | at most 1000 ns | 183 ns | 224 ns | 155 ns | met |
| Power-down supply current, LO off and running | at most 1 uA | 0.021 uA | 0.020 uA | 0.169 uA | met |
| Supply power at tt | at most 120 mW | 102.3 mW | | | met |
| Highest VCE while converting | at most 1.5 V | 1.43 V | 1.37 V | 1.54 V | missed at fast, pending |
| IF amplifier flatness, 100 MHz against 300 Hz | at most 0.2 dB | 0.060 dB | 0.060 dB | 0.061 dB | met |
| PTAT current after a slow ramp against a forced start | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | met |
| Bias loop phase margin | at least 45 deg | 110 deg | 108 deg | 113 deg | met |
| DSB NF at 1 MHz (model) | at most 12 dB | | | | pending, model not built |
| DSB NF at 100 Hz (model, stretch) | at most 20 dB | | | | not built |
| Model against transistors | at most 1 dB | | | | pending, model not built |
| LNA stability factor mu, 1 to 200 GHz (project) | above 1 | 1.047 | 1.047 | 1.047 | met |
| Lowest VCE of a conducting npn13G2, conv (project) | at least 0.4 V | 0.409 V | 0.456 V | 0.363 V | missed at fast, pending |
| Lowest VCE of a conducting npn13G2, trim (project) | at least 0.4 V | not measured, the bench stops | | | pending |
| Quad-base LO swing (project) | at least 0.4 V | 0.668 V | 0.457 V | 0.775 V | met |
| Off-unit feedthrough (project) | at most 3% | 0.30% | 0.74% | 0.21% | met |
| Highest VCE of a conducting npn13G2 on the pd edges (project) | at most 1.5 V | 2.37 V | 2.26 V | 2.51 V | missed, pending |

The drawn core (signoff/mixer_core.toml, extracted with capacitance only) passes DRC and LVS, and its planted
crossed-LO fault fails LVS. Its own row, the core's conversion gain at full code with the LO buffer and the IF
amplifier around it (at least 2 dB), is missed: -4.81 dB at tt and -9.48 dB at slow, and at fast the operating point
fails. The drawn LO trees load each LO phase with about 190 fF and 13.4 pH, which the LO buffer was not designed for,
so the quad-base swing falls to 0.108 V pp at tt. The front end goes onto the extracted core once the LO buffer is
redesigned for that load.

Note 1: the codes bench's nominal stepped run of `make fitcheck` (Gear, schematic core, before the switch to
trapezoidal integration). The gain rises from -36.2 dB at code 0 through 9.2 dB at code 8 to 15.0 dB at code 15, and
the smallest step is 0.59 dB (code 13 to 14). The five mismatch samples that the row asks for have not been run.

Note 2: the trim bench prints no figure when a run fails, so the drift gains above were read from its runs' waveforms
in the same CI run with `rawmix.measure.fits_by_code`.

A codes sample costs about 50 CPU minutes on this machine, so the codes bench is still out of CI
(doc/notes/simulation-cost.md). That CI run took 77 minutes and 264 CPU minutes on 8 cores, while other simulations shared the machine at low priority. What is open, and why, is listed in `signoff/pending`, which CI prints.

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
| `make typical` | installs the Python packages, netlists every schematic, draws the core, and simulates the whole front end at the typical corner (bench `conv`, about 10 minutes on one core), printing its figures |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` calls `make check` and prints `signoff/pending`. Single benches run while designing with
`signoff sim signoff/rawmix.toml BENCH --corner tt`. Longer runs are make targets whose results are recorded in
doc/notes/:

| Target | What it runs |
|---|---|
| `make layout` | draws mixer_core in Magic and writes its GDS and the schematic that LVS holds it to |
| `make sensitivity` | each corner factor alone and the crossings (LNA gain, unit conversion, LO swing), then the other blocks' shortest benches at the crossings |
| `make tolerance` | conv at tt with other integration methods and step controls, and saved from 0.1 ns for its settling |
| `make fitcheck` | the codes bench's nominal stepped run and static runs of codes 1, 8 and 15 |
| `make codes`, `make mismatch` | the codes bench of the nominal circuit, and its 30-sample mismatch run |

## Layout of the repository

| Path | Holds |
|---|---|
| design/ | xschem leaf schematics and the coil symbol |
| netlist/ | coil model, feed model, mixer_core and rawmix_fe in SPICE |
| layout/ | the Magic script of mixer_core, its EXTBlock fix, the feed measurement and the plot of the layout |
| bench/ | ngspice testbenches |
| rawmix/ | trim script, waveform measurements and the trim bench in Python |
| sweeps/ | configurations of the runs kept out of CI (codes, mismatch, sensitivity and crossings) |
| tests/ | pytest, tests/cases, tests/faults with planted-fault patches |
| signoff/ | rawmix.toml and mixer_core.toml, the locked limits files and pending |
| doc/ | design review table and design notes |
