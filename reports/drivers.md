# Fitted drivers

Written by bin/ovenwire drivers-report (commit 3b53fa3, 2026-12-20 05:40 UTC, on 2 cores). Fit errors are the fitted source against the characterisation at every grid point. Playback errors are the fitted view's distance from the range that the signoff command's ngspice runs spanned at its own points (over side states and the ways into them), zero inside it, and kit errors are the fitted view against the kit's tables at every entry inside the kit's axes. All are in percent.

| corner | cell | fit points | fit median | fit worst | playback points | playback worst | kit entries | kit median |
|---|---|---|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | 196 | 0.32 | 1.47 | 8 | 0.77 | 196 | 2.57 |
| tt | ICGx4_ASAP7_75t_R | 196 | 1.04 | 3.62 | 8 | 2.59 | 196 | 2.50 |
| ss | ICGx1_ASAP7_75t_R | 196 | 0.31 | 1.42 | 8 | 1.26 | 196 | 4.07 |
| ss | ICGx4_ASAP7_75t_R | 196 | 1.08 | 3.76 | 8 | 3.45 | 196 | 3.88 |
| ff | ICGx1_ASAP7_75t_R | 196 | 0.42 | 1.89 | 8 | 1.61 | 196 | 1.66 |
| ff | ICGx4_ASAP7_75t_R | 196 | 1.13 | 3.97 | 8 | 2.65 | 196 | 1.90 |
