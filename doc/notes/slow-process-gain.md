# Gain at the slow process over temperature

## What failed

The locked slow corner pairs the slow process (ss with wcs resistors, capacitors and HBTs) with 0 C only, so bench
conv never ran the slow process hot, and the trim bench read its cold, high-supply point with a 3 ns fit. Two rows
of the project's own now cover both cases:

| Row | Condition | Limit | Circuit of commit 481823d |
|---|---|---|---|
| gain_full_slow_hot | full code, slow process, 2.375 V, 70 C (bench conv) | at least 12 dB | 9.693 dB |
| trimmed_gain_cold_high | the trimmed code at 2.625 V and 0 C, one whole IF period at a 0.2 ps step (bench trim) | at most 11.5 dB | 11.719 dB at slow (code 11) |

The first figure is from `signoff sim signoff/rawmix.toml conv --corner slow --at temp=70`, the second from
`signoff sim signoff/rawmix.toml trim --corner slow`, both on 2026-12-21. The same conv run read 0.351 V pp of LO
at the quads, under the 0.4 V of row lo_swing. The trim bench's old reading of the same point, a 3 ns fit at a
0.4 ps step, was 11.48 dB.

## Cause

At the slow process the chain loses about 3.7 dB from 0 to 70 C, against 1.1 dB at tt and 0.5 dB at fast (the drift
points of bench trim in the README). Most of it lies in two places:

- The LNA's single L section into the core has a Q near 9, so small shifts of the stage and the core move its drive
  by dB (doc/notes/lna-gain-corners.md).
- The fixed LO tail leaves the quads with less swing as the slow HBTs get hot (doc/notes/crossings.md, LO swing
  0.349 V pp at slow_hot_low).

The trim absorbs the process spread but not this drift, since the code is chosen at 27 C. A code chosen at 27 C at
slow lands high when cold and low when hot.

## Reading the cold, high-supply point

The trim bench reads the point at 2.625 V and 0 C over one whole IF period at a 0.2 ps step, after a 1.9 ns settle,
which keeps the run at 59,508 time points. A 3 ns fit there scatters by about 0.1 dB with the IF phase (fit_scatter
in signoff/pending), and a 0.4 ps step reads low because trapezoidal integration warps the tanks (`make tolerance`
runs conv at tt with the half step). The other three drift points keep their 3 ns fits at 0.4 ps.

## What was changed

Four changes were tried against the cause, and two were kept. Each is described in its own note.

| Change | Result | Kept |
|---|---|---|
| LNA output in two L sections (lna-two-section-output-match.md) | drive +5.6 dB at tt, +1.0 dB at slow_hot_low, slow drop from 0 to 70 C 2.19 dB | no |
| LO amplitude loop, two attempts (lo-amplitude-loop.md) | slow_hot_low 0.318 and 0.373 V pp against 0.349 V pp with the fixed tail | no |
| Bias amplifier and replica sized for the supply term (bias-tail-supply-term.md) | supply term 0.80 to 0.62 dB at slow, but the trim bench's sweep at slow stopped at 1 C | no |
| RDEG2 in rhigh (lna-two-section-output-match.md) | LNA drop from 0 to 70 C 0.91 to 0.08 dB at tt, 2.57 to 1.93 dB at slow | yes |
| IF amplifier degeneration at 0.75 of its load, 2.5 dB of gain | full code 12.30 dB at slow, 70 C and 2.375 V | yes |

The IF amplifier's gain is a plain level shift. The LNA and the LO set the spread over process and temperature, and
the trim takes up the process part at 27 C, so 2.5 dB more everywhere buys the margin over 12 dB at the slow, hot
corner at the cost of lower trimmed codes (5 at tt and fast, 8 at slow, against 7, 9 and 11). Its flatness still
reads 0.052 to 0.054 dB.

`signoff run signoff/rawmix.toml -j 8` on the circuit of commit 499e92e (2026-12-21) gave:

| Figure | tt | slow | fast |
|---|---|---|---|
| Full code at 2.5 V and 27 C in the trim search | 19.01 dB | 14.81 dB | 18.31 dB |
| gain_full (bench conv) | 18.99 dB | 15.43 dB | 18.81 dB |
| gain_full_slow_hot (slow process, 2.375 V, 70 C) | | 12.30 dB | |
| Trimmed code and its fit at 27 C | 5, 9.964 dB | 8, 9.641 dB | 5, 9.392 dB |
| 2.375 V, 0 C | 9.424 dB | 9.910 dB | 8.651 dB |
| 2.625 V, 0 C (trimmed_gain_cold_high, whole IF period at 0.2 ps) | 9.315 dB | 10.880 dB | 8.584 dB |
| 2.375 V, 70 C | 9.438 dB | 6.952 dB | 9.400 dB |
| 2.625 V, 70 C | 10.089 dB | 8.008 dB | 10.044 dB |

The rows gain_full_slow_hot and trimmed_gain_cold_high are met. trimmed_gain_low is still missed at slow, where the
code lands 2.69 dB below its fit at 2.375 V and 70 C (2.99 dB before), and stays in signoff/pending with the old
circuit's 7.008 dB as its best figure. What is left there is the LNA's own drop with temperature at the slow process
and the LO swing at the quads (0.404 V pp at 0 C, 0.351 V pp at 70 C with 2.375 V), which need bias that holds the
LNA's stages and the LO pair's swing at the slow, hot corner.
