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

RESULTS

## Set-up and use

The machine needs the EDA tools and the kit that the chip image carries: ngspice, xschem, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), and the sign-off command `signoff`, which the project needs and does not ship.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

On a fresh machine, from the top of a clone:

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, netlists every schematic, and simulates the whole front end at the typical corner (bench `conv`), printing its figures |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` calls `make check` and prints `signoff/pending`. Single benches run while designing with
`signoff sim signoff/rawmix.toml BENCH --corner tt`.

## Layout of the repository

| Path | Holds |
|---|---|
| design/ | xschem leaf schematics and the coil symbol |
| netlist/ | coil model, mixer_core and rawmix_fe in SPICE |
| bench/ | ngspice testbenches |
| rawmix/ | trim script, waveform measurements and the trim bench in Python |
| tests/ | pytest, tests/cases, tests/faults with planted-fault patches |
| signoff/ | rawmix.toml, the locked rawmix.limits.toml and pending |
| doc/ | design review table and design notes |
