# Design notes

Each note records one design failure, its cause and its fix. The figures in the block notes (lna-*, lo-*, bias-*)
come from block testbenches run with plain ngspice while each block was designed, at the corners they name. Those
testbenches were not kept, so the figures can't be reproduced from the repository. The committed benches, run by
`signoff sim` or by CI, supersede them. The figures in chain-gain-first-run, probe-conducting-criterion,
operating-point-fast-corner, lo-level-pd-edge, lo-amplitude-loop, lna-two-section-output-match,
bias-tail-supply-term, slow-process-gain, wake-bench-one-copy, supply-ramp-state, trim-bench-settling,
simulation-cost, crossings and trim-driver-off-level come from the `signoff sim` and `signoff run` runs that each of
them names, except where a note says that a figure came from a scratch copy.

The notes written for the drawn core (lna-gain-corners, lna-extracted-core-load, lna-output-capacitor-size,
lo-buffer-extracted-load, bias-tail-current-corners, rf-minus-bases-resonance) name the `signoff sim` runs behind
their tables. Where a figure came from a scratch copy of a committed bench (an extra print, or a size turned into a
parameter and swept), the note says so, and those copies were not kept. Each note that quotes such a run ends with a
section that says which of its figures a kept bench or make target reproduces and which can't be reproduced.

codes-bench and codes-mismatch name the `signoff sim` runs and make targets behind their tables.
