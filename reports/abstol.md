# The decks' abstol against ngspice's default

Written by bin/ovenwire abstol (commit 83a6ba5, 2026-12-20 05:01 UTC, on 6 cores). Every arc of each cell was run at the grid's four corners and centre, in the state that its characterisation chose for the rise edge, with the decks' abstol of 1e-10 A and again with ngspice's default of 1e-12 A. The change is the largest over the delays and slews of both edges of the runs that gave a value at both, and the times are the wall times of each set in the pool, one thread a run.

| corner | cell | runs | runs with no value at 1e-12 A | largest change | time at 1e-10 A (s) | time at 1e-12 A (s) |
|---|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | 5 | 0 | 0.0543 % | 1.0 | 0.7 |
| tt | ICGx4_ASAP7_75t_R | 5 | 0 | 0.0493 % | 1.0 | 1.0 |
| tt | DFFHQNx1_ASAP7_75t_R | 5 | 0 | 0.1814 % | 2.2 | 1.8 |
| tt | SDFHx1_ASAP7_75t_R | 5 | 0 | 0.1940 % | 3.2 | 17.6 |
| tt | DLLx1_ASAP7_75t_R | 10 | 0 | 0.0490 % | 1.8 | 1.9 |
| tt | DHLx1_ASAP7_75t_R | 10 | 0 | 0.1763 % | 1.8 | 2.1 |
| tt | INVx1_ASAP7_75t_R | 5 | 0 | 0.0209 % | 0.1 | 0.1 |
| tt | NAND2xp5_ASAP7_75t_R | 10 | 0 | 0.0224 % | 0.3 | 0.4 |
| tt | BUFx2_ASAP7_75t_R | 5 | 0 | 0.0264 % | 0.2 | 0.8 |
| ss | ICGx1_ASAP7_75t_R | 5 | 0 | 0.1142 % | 0.6 | 0.8 |
| ss | ICGx4_ASAP7_75t_R | 5 | 0 | 0.0242 % | 1.3 | 1.0 |
| ss | DFFHQNx1_ASAP7_75t_R | 5 | 0 | 0.0327 % | 1.8 | 2.1 |
| ss | SDFHx1_ASAP7_75t_R | 5 | 0 | 0.1048 % | 1.8 | 5.4 |
| ss | DLLx1_ASAP7_75t_R | 10 | 0 | 0.0704 % | 1.2 | 1.5 |
| ss | DHLx1_ASAP7_75t_R | 10 | 0 | 0.0623 % | 1.4 | 1.8 |
| ss | INVx1_ASAP7_75t_R | 5 | 0 | 0.0208 % | 0.1 | 0.1 |
| ss | NAND2xp5_ASAP7_75t_R | 10 | 0 | 0.0872 % | 0.2 | 0.3 |
| ss | BUFx2_ASAP7_75t_R | 5 | 0 | 0.0118 % | 0.2 | 0.3 |
| ff | ICGx1_ASAP7_75t_R | 5 | 0 | 0.1457 % | 0.9 | 1.2 |
| ff | ICGx4_ASAP7_75t_R | 5 | 0 | 0.0253 % | 1.2 | 1.3 |
| ff | DFFHQNx1_ASAP7_75t_R | 5 | 0 | 0.1734 % | 2.5 | 1.9 |
| ff | SDFHx1_ASAP7_75t_R | 5 | 0 | 0.3137 % | 2.5 | 33.4 |
| ff | DLLx1_ASAP7_75t_R | 10 | 0 | 0.1652 % | 2.0 | 2.0 |
| ff | DHLx1_ASAP7_75t_R | 10 | 0 | 0.0208 % | 1.7 | 2.2 |
| ff | INVx1_ASAP7_75t_R | 5 | 0 | 0.0911 % | 0.1 | 0.1 |
| ff | NAND2xp5_ASAP7_75t_R | 10 | 0 | 0.0270 % | 0.3 | 0.3 |
| ff | BUFx2_ASAP7_75t_R | 5 | 5 (ngspice exited with an error on BUFx2_ASAP7_75t_R_A_Y_s40_l5.76__default.sp) | no run to compare | 0.2 | 434.2 |

The largest change is 0.3137 %.
