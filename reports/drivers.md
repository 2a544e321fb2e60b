# Driver views

Written by bin/ovenwire drivers-report (commit 3f7d706, 2026-12-20 09:40 UTC, on 2 cores). The driver view is the current source. Its worst error on the grid loads of each slew, as a share of the specification's allowance of 5 % or 2 ps, is the largest in size over the slews and edges of build/fit/CORNER/source.csv. Ramp errors are the fitted ramp source, which gives the paper's Rs and the net derate, against the characterisation at every grid point. Playback errors are the view's distance from the range that the signoff command's ngspice runs spanned at its own points (over side states and the ways into them), zero inside it, and kit errors are the view against the kit's tables at every entry inside the kit's axes. The errors are in percent.

| corner | cell | current source worst share | ramp points | ramp median | ramp worst | playback points | playback worst | kit entries | kit median |
|---|---|---|---|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | 0.20 | 196 | 0.32 | 1.47 | 8 | 1.28 | 196 | 2.70 |
| tt | ICGx4_ASAP7_75t_R | 0.42 | 196 | 1.04 | 3.62 | 8 | 4.92 | 196 | 2.51 |
| ss | ICGx1_ASAP7_75t_R | 0.19 | 196 | 0.31 | 1.42 | 8 | 0.86 | 196 | 4.18 |
| ss | ICGx4_ASAP7_75t_R | 0.44 | 196 | 1.08 | 3.76 | 8 | 4.49 | 196 | 3.70 |
| ff | ICGx1_ASAP7_75t_R | 0.26 | 196 | 0.42 | 1.89 | 8 | 1.88 | 196 | 1.91 |
| ff | ICGx4_ASAP7_75t_R | 0.37 | 196 | 1.13 | 3.97 | 8 | 0.67 | 196 | 1.84 |
