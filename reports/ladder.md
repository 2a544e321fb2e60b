# Ladder sections and abstol

Written by bin/ovenwire ladder-study (commit 3b53fa3, 2026-12-20 05:40 UTC, on 3 cores). Each net was run hot as the ladder of the tests (40 pi sections, abstol 1e-10 A), again with 100 sections, and again with 40 sections at ngspice's default abstol of 1e-12 A. A change is the largest relative change of any of the eight figures (delay to the driver pin and to the load pin, and both pins' slew, for each edge), and the times are each run's wall time on one thread.

| corner | net | load | 100 sections | abstol 1e-12 A | time (s) | time, 100 sections (s) | time, 1e-12 A (s) |
|---|---|---|---|---|---|---|---|
| tt | x4_m4_480 | DFFHQNx1_ASAP7_75t_R | 0.1172 % | 0.0426 % | 21.5 | 21.4 | 150.0 |
| tt | x4_m7_600 | SDFHx1_ASAP7_75t_R | 0.0582 % | 0.1439 % | 4.2 | 5.6 | 64.2 |
| ss | x4_m4_480 | DFFHQNx1_ASAP7_75t_R | 0.1640 % | 0.0468 % | 11.7 | 12.1 | 20.2 |
| ss | x4_m7_600 | SDFHx1_ASAP7_75t_R | 0.0520 % | 0.0897 % | 6.5 | 6.5 | 252.8 |
