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
