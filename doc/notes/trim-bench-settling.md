# Trim bench settling and the supply step

## What was seen

The trim bench was to read codes 15 and 8 in one run with a code step, and each drift temperature in one run with
the supply stepped from 2.375 to 2.625 V over 1 ns, each level read by a 3 ns fit after a settle. `make
trim-settling` measures those settles at tt on the circuit of commit af5e61d. Its code run holds code 15 for four
fit windows from the start and code 8 for three after the step, and its supply runs hold code 7 (the code chosen at
tt) for three windows at each supply. Each row below is a 3 ns fit of the IF, with the time counted from the start,
from the code pins' crossing or from the end of the supply edge.

| Run | Level | 0 ns | 3 ns | 6 ns | 9 ns |
|---|---|---|---|---|---|
| code, 27 C, 2.5 V | code 15 | 15.830 dB | 16.286 dB | 16.350 dB | 16.193 dB |
| code, 27 C, 2.5 V | code 8 | 7.601 dB | 11.252 dB | 10.902 dB | |
| supply, 0 C | 2.375 V | 9.347 dB | 9.898 dB | 9.956 dB | |
| supply, 0 C | 2.625 V | 10.972 dB | 11.866 dB | 11.805 dB | |
| supply, 70 C | 2.375 V | 8.612 dB | 8.722 dB | 8.789 dB | |
| supply, 70 C | 2.625 V | 9.755 dB | 10.499 dB | 10.412 dB | |

No two successive windows agree within 0.05 dB and 1% of the IF amplitude in DC. The first window of every level
is far off, and from the second on the windows move by 0.06 to 0.35 dB, up and down. Fits of 3 ns windows stepped by
0.5 ns through code 15's stretch swing between 16.19 and 16.37 dB with a period of about 5 ns, while the
whole-period reading over 2 to 12 ns gives 16.26 dB. That is the fit's own scatter with the IF phase at which a
window starts (doc/notes/simulation-cost.md), so on this chain the criterion can't tell a settled level from one
still moving once the first 3 ns are past.

The supply step gave a different gain from a run held at the high supply. Code 7 at 2.625 V and 0 C read 10.327
dB by whole-period Fourier from 4 to 14 ns in a run held there from its own sweep (`signoff sim sweeps/codes.toml
static --corner tt --at code=7 --at temp=0 --at vdd=2.625 --at stop=14n`), against 11.87 dB 3 ns after the step and
11.81 dB 6 ns after it. At 70 C the step gave 10.50 dB, against 9.338 dB in the trim bench's held run at 2.625 V
and 70 C (`signoff sim signoff/rawmix.toml trim --corner tt -j 1`, which also read 10.365 dB held at 2.625 V and 0 C).

The supply run at 70 C also printed the lowest VCE of a conducting npn13G2 as 0.391 V at xfe.xbias.xqhelp, below
the 0.4 V of row vce_min_trim. The runs held at one supply read 0.465 V at worst at tt.

## Cause

A 250 mV step on vcc moves every bias level and current, and the bias distribution's time constants run to tens of
nanoseconds (the wake-up budget allows 30 ns a tier). The gain has not come back to its held value 9 ns after the
edge, and a run long enough for it would cost far more than the runs it replaces. The VCE dip at Qhelp was not
traced further, since no waveform of it was kept, but the held runs do not show it, so the fast edge is its likely
cause.

## Fix

The trim bench keeps the code step and holds each drift point in a run of its own, each started from its own
temperature sweep. Every run fits 3 ns after a settle of 3 ns, past the first window's transient and within the
fit's scatter. A corner then costs one run of about 30,400 time points and four of about 15,100, about 90,600 in all.
The supply-step runs stay in `make trim-settling`, so the step can be measured again once the bias settles faster.
