# Table 3 of the paper, recomputed

Written by bin/ovenwire table3 (commit e16655b, 2026-12-19 21:33 UTC, on 2 cores). The figures are the 90 % step delay 2.30 b1' (Eq. 17) of M8, 1000 um long, in the 65 nm stack of the paper's Table 1 with the capacitance and inductance of its Table 2 at h = 0.20 um. The temperature-unaware column uses Eqs. 14 and 15 at the 105 C substrate. The temperature-aware column uses Eqs. 18 to 21 on the profile of Eq. 10, with every layer at 9.95e9 A/m2 and copper vias as wide as their line, since the paper gives no via resistivity. These columns are reported beside the paper's and are not a pass mark.

M8 profile: L_D 17.49 um, mean 126.633 C, maximum 126.725 C, extrapolated above 125 C: yes.

| Rs (ohm) | Cp (pF) | CL (pF) | unaware, paper (ps) | unaware, here (ps) | difference | aware, paper (ps) | aware, here (ps) | difference |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.5 | 0.176 | 108.1 | 108.1 | -0.02 % | 109.9 | 109.4 | -0.48 % |
| 20 | 0.5 | 0.176 | 122.1 | 122.0 | -0.04 % | 125.1 | 124.2 | -0.70 % |
| 10 | 5 | 0.176 | 204.0 | 204.0 | -0.02 % | 209.1 | 207.6 | -0.71 % |
| 20 | 5 | 0.176 | 325.0 | 325.0 | -0.00 % | 330.8 | 329.1 | -0.50 % |
| 10 | 0.5 | 1.76 | 375.4 | 373.4 | -0.53 % | 393.4 | 387.7 | -1.46 % |
| 20 | 0.5 | 1.76 | 429.9 | 429.9 | -0.00 % | 451.0 | 445.0 | -1.32 % |
| 10 | 5 | 1.76 | 524.5 | 524.5 | -0.00 % | 548.0 | 541.3 | -1.22 % |
| 20 | 5 | 1.76 | 705.5 | 705.5 | +0.01 % | 732.5 | 724.9 | -1.04 % |
