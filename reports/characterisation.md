# ICG characterisation

Written by bin/ovenwire report from build/char (commit e16655b, 2026-12-19 21:32 UTC, on 2 cores).

## Side state of each arc

The delay tables hold the enabling state that was slowest at the grid's four corners and centre.

| corner | cell | arc | state | spread between states |
|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.005 % |
| tt | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.021 % |
| tt | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=0 | 0.011 % |
| tt | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=0 | 0.009 % |
| ss | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.010 % |
| ss | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.010 % |
| ss | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.011 % |
| ss | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=0 | 0.003 % |
| ff | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=0 SE=1 | 0.020 % |
| ff | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.019 % |
| ff | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.016 % |
| ff | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.011 % |

## Pin capacitance

| corner | cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | CLK | 2.104 | 2.110 |
| tt | ICGx1_ASAP7_75t_R | ENA | 0.422 | 0.421 |
| tt | ICGx1_ASAP7_75t_R | SE | 0.413 | 0.414 |
| tt | ICGx4_ASAP7_75t_R | CLK | 2.106 | 2.112 |
| tt | ICGx4_ASAP7_75t_R | ENA | 0.422 | 0.422 |
| tt | ICGx4_ASAP7_75t_R | SE | 0.413 | 0.414 |
| ss | ICGx1_ASAP7_75t_R | CLK | 1.975 | 1.981 |
| ss | ICGx1_ASAP7_75t_R | ENA | 0.394 | 0.394 |
| ss | ICGx1_ASAP7_75t_R | SE | 0.389 | 0.390 |
| ss | ICGx4_ASAP7_75t_R | CLK | 1.977 | 1.984 |
| ss | ICGx4_ASAP7_75t_R | ENA | 0.394 | 0.394 |
| ss | ICGx4_ASAP7_75t_R | SE | 0.388 | 0.390 |
| ff | ICGx1_ASAP7_75t_R | CLK | 2.302 | 2.309 |
| ff | ICGx1_ASAP7_75t_R | ENA | 0.464 | 0.464 |
| ff | ICGx1_ASAP7_75t_R | SE | 0.455 | 0.456 |
| ff | ICGx4_ASAP7_75t_R | CLK | 2.304 | 2.311 |
| ff | ICGx4_ASAP7_75t_R | ENA | 0.464 | 0.464 |
| ff | ICGx4_ASAP7_75t_R | SE | 0.455 | 0.456 |
