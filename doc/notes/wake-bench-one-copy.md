# Wake bench with one copy of the front end

## What was seen

Bench wake held two copies of the front end in one deck, one released from power-down and one awake as the reference
for every current. At the fast corner that deck found no operating point, even from the temperature sweep's 2005
nodesets (operating-point-fast-corner.md), so the rows wakeup and pd_edge_vce had no figure there.

## Change

The bench is now a command bench (rawmix/wake_bench.py) that builds its decks from bench/tran_wake.sp as the trim
bench does, with one copy of the front end, the LO off and full code. It makes two runs, one after the other:

| Run | pd | Length | Start |
|---|---|---|---|
| forced | low throughout | 100 ns | temperature sweep from 0 C, with the bias core's nodeset (bench/bias_nodeset.inc) |
| released | high, falls at 50 ns, rises at 1.6 us | 1.8 us | temperature sweep from 0 C at pd high |

The forced run's currents at its end are the reference. Each run must start within 2 mV of its sweep's end state at
ifp, ifn and vtail, so a search that slips to another state stops the bench. The wake-up time now runs until every
current holds within 2% of its forced value (before, within 2% of its own final value, with a floor of 90% of the
twin). It reads the bias core, the LNA's reference and both stages, the LO buffer's reference and tail, the IF
amplifier's reference and tail, and all 15 unit tails (two before). A current that settles below 90% of its forced
value, or never holds within 2% of it, prints 1e6 ns with the reason.

For pd_edge_vce the released run prints, for every npn13G2 that conducts above 10 uA, its highest VCE while
conducting and its collector current at that moment (build/probe/rawmix_fe_devices.ctl, written by rawmix/probes.py).
The bench prints the highest and lists every device above 1.5 V.

## Results

`signoff sim signoff/rawmix.toml wake --corner tt`, `--corner slow` and `--corner fast`, each with `-j 1`, on commit
c459c51. The counts are the two transients' sums, and the CPU time is the whole command's, both sweeps included.

| Corner | Wake-up | Settles last | Highest VCE on the pd edges | Time points | Iterations | CPU |
|---|---|---|---|---|---|---|
| tt | 183.4 ns | lna_stage2 | 2.450 V (xlo.xq8) | 19,137 | 44,680 | 228 s |
| slow | 224.1 ns | lna_stage2 | 2.236 V (xlna.xqlevel2) | 19,124 | 42,201 | 138 s |
| fast | 162.9 ns | lo_tail | 2.615 V (xlo.xq2) | 19,146 | 48,836 | 353 s |

The released run is the longest, with about 18,100 points at each corner. At fast the forced run's search needed true
gmin stepping after dynamic gmin stepping failed, and it took about 100 of the run's 121 s, against 16 s for its
transient.

Twelve devices exceed 1.5 V on the edges at each corner. Most of them carry little more than 10 uA at their peak,
which therefore falls where the device starts or stops conducting. The LO buffer's xq2, xq3 and xq8 reach theirs
at up to 254 uA.

| Device | tt | slow | fast |
|---|---|---|---|
| xlo.xq8 | 2.450 V, 10 uA | 2.128 V, 148 uA | 2.394 V, 128 uA |
| xlo.xq2 | 2.386 V, 64 uA | 2.185 V, 20 uA | 2.615 V, 98 uA |
| xlna.xqlevel1, xqlevel2 | 2.379 and 2.378 V, 10 uA | 2.236 V, 10 uA | 2.506 V, 11 uA |
| xif.xqtail0, xqtail1 | 2.257 V, 11 uA | 2.095 V, 11 uA | 2.165 V, 35 uA |
| xlo.xq3 | 2.187 V, 26 uA | 1.969 V, 254 uA | 2.423 V, 50 uA |
| xlna.xq3 | 2.182 V, 10 uA | 1.954 V, 10 uA | 2.386 V, 13 uA |
| xlna.xq1 | 2.124 V, 12 uA | 1.918 V, 11 uA | 2.374 V, 13 uA |
| xif.xqsink_p, xqsink_n | 2.082 V, 10 uA | 1.915 V, 12 uA | 2.133 V, 19 uA |
| xlo.xq1 | 1.563 V, 17 uA | 1.621 V, 15 uA | below 1.5 V |
| xlo.xq4 | below 1.5 V | below 1.5 V | 1.503 V, 11 uA |

The LNA's cascodes xq2 and xq4 stay below 1.5 V (1.33 and 1.35 V at fast), as do the mixer core and the bias
core. The row stays open as a circuit issue.

## The planted open start-up

With tests/faults/bias_startup_open.patch applied to a copy of the tree and `make all` run there, `signoff sim
signoff/rawmix.toml wake --corner fast -j 1` printed 1e6 ns. The forced run held the running state (vtail 1.048 V),
and after the release every current stayed below 1% of its forced value. The run took 19,064 time points, 46,418
iterations and 372 CPU s. At tt it printed 1e6 ns as well (commit c459c51), and so did slow on commit 5e8ffe0, where
nothing conducts above 10 uA after the release, so pd_edge_vce gets no figure there.

## A search that can't succeed

`signoff sim signoff/rawmix.toml wake --corner fast --at start=0 -j 1` (commit aaab392) leaves the sweep out, so the
forced run searches for its operating point with only the bias core's nodeset. Dynamic and true gmin stepping
failed, then ngspice's transient operating point stopped on too small a step, and the bench exited with those
reasons after 31 s. Source stepping is off in every configuration (srcsteps=0), so nothing else is tried.
