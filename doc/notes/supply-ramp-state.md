# Supply ramp against the swept state

## Why

The chain benches start from a DC sweep of temperature up from 0 C (rawmix/start.py), which follows one branch. The
chip starts from a supply ramp instead. If the ramp could land on another state, every hot figure would be read on a
state the chip never reaches. Earlier, ngspice's own ramped start (optran) at 2.375 V and 70 C returned states with
9.3 and 5.7 dB of LNA gain against 12.0 dB (operating-point-fast-corner.md).

## Bench

Bench ramp (rawmix/ramp_bench.py, deck template bench/tran_ramp.sp) holds the front end with the LO off, pd low and
the code pins tied to the supply. It runs the temperature sweep of its own deck, which takes the supply at its dc
value and saves every node and every npn13G2's collector current. Then the transient starts with every node at zero
(uic), ramps the supply and the code pins from zero to vdd over 5 us and holds them to 8 us. Only the last 20 ns are
written. Every npn13G2 that conducts above 10 uA in either state is compared, and the figure is the largest
difference over the swept current (project row ramp_state, at most 2%).

The transient's step is held to 1 ns. With a 20 ns cap the run at tt stopped at 1.69 us (0.84 V of supply) on too
small a step in the IF amplifier's output sink xif.xqsink_n.

## Results

`signoff sim signoff/rawmix.toml ramp --corner tt`, `--corner slow,fast`, and `signoff sim sweeps/sensitivity.toml
ramp --corner slow_hot_low,fast_hot_low`, each with `-j 1`, on commit c459c51. 135 devices conduct at every corner.

| Corner | Largest difference | Device | Time points | Iterations | CPU |
|---|---|---|---|---|---|
| tt | 0.0048% | xlo.xq6 | 8,023 | 21,290 | 89 s |
| slow | 0.00001% | xlo.xq6 | 8,027 | 20,793 | 60 s |
| fast | 0.0065% | xlo.xq6 | 8,018 | 21,708 | 131 s |
| slow_hot_low (ss, 2.375 V, 70 C) | 0.0026% | xlo.xq6 | 8,020 | 20,912 | 123 s |
| fast_hot_low (ff, 2.375 V, 70 C) | 0.0046% | xlo.xq6 | 8,018 | 21,209 | 106 s |

The ramp ends on the swept state at every corner, so we found no second state. The states that optran returned were
its own, not the circuit's.

The nodes differ by less than 5 uV, except the dummy unit's tail and the quad emitters above it, which end 50 to
72 mV apart. No device on them conducts, so only leakage sets them and the ramp leaves them unsettled.
