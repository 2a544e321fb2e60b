# Interpolation between grid points

Written by bin/ovenwire study (commit 2c553a6, 2026-12-19 21:00 UTC, on 8 cores). Every grid cell's middle, in both axes at once, was simulated and compared with bilinear interpolation of the written table. The allowance is 5 % or 2 ps, whichever is larger, and a share above 1 misses it.

| corner | cell | table | worst share of the allowance | at slew (ps) | at load (fF) | table (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | delay rise | -0.28 | 240 | 1.08 | 36.88 | 37.43 |
| tt | ICGx1_ASAP7_75t_R | delay fall | -0.27 | 240 | 1.08 | 43.99 | 44.59 |
| tt | ICGx1_ASAP7_75t_R | transition rise | 0.07 | 240 | 4.32 | 43.50 | 43.36 |
| tt | ICGx1_ASAP7_75t_R | transition fall | 0.07 | 240 | 4.32 | 35.31 | 35.16 |
| tt | ICGx4_ASAP7_75t_R | delay rise | -0.33 | 240 | 2.16 | 52.95 | 53.83 |
| tt | ICGx4_ASAP7_75t_R | delay fall | -0.31 | 240 | 4.32 | 64.10 | 65.10 |
| tt | ICGx4_ASAP7_75t_R | transition rise | 0.16 | 240 | 17.28 | 46.74 | 46.37 |
| tt | ICGx4_ASAP7_75t_R | transition fall | -0.12 | 240 | 2.16 | 16.07 | 16.30 |
| ss | ICGx1_ASAP7_75t_R | delay rise | -0.26 | 240 | 1.08 | 53.99 | 54.70 |
| ss | ICGx1_ASAP7_75t_R | delay fall | -0.29 | 240 | 1.08 | 54.65 | 55.46 |
| ss | ICGx1_ASAP7_75t_R | transition rise | 0.09 | 240 | 2.16 | 40.38 | 40.21 |
| ss | ICGx1_ASAP7_75t_R | transition fall | 0.08 | 30 | 1.08 | 16.19 | 16.03 |
| ss | ICGx4_ASAP7_75t_R | delay rise | -0.31 | 240 | 2.16 | 72.20 | 73.33 |
| ss | ICGx4_ASAP7_75t_R | delay fall | -0.32 | 240 | 4.32 | 80.44 | 81.76 |
| ss | ICGx4_ASAP7_75t_R | transition rise | 0.11 | 60 | 8.64 | 40.05 | 39.83 |
| ss | ICGx4_ASAP7_75t_R | transition fall | -0.15 | 240 | 4.32 | 27.57 | 27.88 |
| ff | ICGx1_ASAP7_75t_R | delay rise | -0.22 | 240 | 1.08 | 23.99 | 24.42 |
| ff | ICGx1_ASAP7_75t_R | delay fall | -0.23 | 240 | 2.16 | 37.22 | 37.68 |
| ff | ICGx1_ASAP7_75t_R | transition rise | 0.11 | 240 | 4.32 | 30.04 | 29.82 |
| ff | ICGx1_ASAP7_75t_R | transition fall | 0.08 | 240 | 8.64 | 46.52 | 46.34 |
| ff | ICGx4_ASAP7_75t_R | delay rise | -0.34 | 240 | 4.32 | 39.84 | 40.53 |
| ff | ICGx4_ASAP7_75t_R | delay fall | -0.27 | 240 | 4.32 | 49.17 | 49.85 |
| ff | ICGx4_ASAP7_75t_R | transition rise | 0.08 | 240 | 34.56 | 57.79 | 57.57 |
| ff | ICGx4_ASAP7_75t_R | transition fall | -0.08 | 240 | 4.32 | 14.91 | 15.07 |

The largest share is 0.34.
