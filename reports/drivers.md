# Fitted drivers

Written by bin/ovenwire drivers-report (commit 6ca13ac, 2026-12-20 09:13 UTC, on 2 cores). Fit errors are the fitted source against the characterisation at every grid point. Playback errors are the fitted view's distance from the range that the signoff command's ngspice runs spanned at its own points (over side states and the ways into them), zero inside it, and kit errors are the fitted view against the kit's tables at every entry inside the kit's axes. All are in percent.

| corner | cell | fit points | fit median | fit worst | playback points | playback worst | kit entries | kit median |
|---|---|---|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | 196 | 0.32 | 1.47 | 8 | 1.28 | 196 | 2.70 |
| tt | ICGx4_ASAP7_75t_R | 196 | 1.04 | 3.62 | 8 | 4.92 | 196 | 2.51 |
| ss | ICGx1_ASAP7_75t_R | 196 | 0.31 | 1.42 | 8 | 0.86 | 196 | 4.18 |
| ss | ICGx4_ASAP7_75t_R | 196 | 1.08 | 3.76 | 8 | 4.49 | 196 | 3.70 |
| ff | ICGx1_ASAP7_75t_R | 196 | 0.42 | 1.89 | 8 | 1.88 | 196 | 1.91 |
| ff | ICGx4_ASAP7_75t_R | 196 | 1.13 | 3.97 | 8 | 0.67 | 196 | 1.84 |
