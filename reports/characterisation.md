# Characterisation

Written by bin/ovenwire report from build/char (commit 83a6ba5, 2026-12-20 04:24 UTC, on 6 cores).

## Side state of each arc

The delay tables hold the side state that was slowest at the grid's four corners and centre. An arc with one state has no spread.

| corner | cell | arc | state | spread between states |
|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=0 | 0.004 % |
| tt | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.003 % |
| tt | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.007 % |
| tt | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=0 | 0.001 % |
| tt | DFFHQNx1_ASAP7_75t_R | CLK to QN rise |  | one state |
| tt | DFFHQNx1_ASAP7_75t_R | CLK to QN fall |  | one state |
| tt | SDFHx1_ASAP7_75t_R | CLK to QN rise | SE=1 D=1 | 0.108 % |
| tt | SDFHx1_ASAP7_75t_R | CLK to QN fall | SE=0 SI=1 | 0.398 % |
| tt | DLLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| tt | DLLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| tt | DLLx1_ASAP7_75t_R | D to Q rise | CLK=0 | one state |
| tt | DLLx1_ASAP7_75t_R | D to Q fall | CLK=0 | one state |
| tt | DHLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| tt | DHLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| tt | DHLx1_ASAP7_75t_R | D to Q rise | CLK=1 | one state |
| tt | DHLx1_ASAP7_75t_R | D to Q fall | CLK=1 | one state |
| tt | INVx1_ASAP7_75t_R | A to Y rise |  | one state |
| tt | INVx1_ASAP7_75t_R | A to Y fall |  | one state |
| tt | NAND2xp5_ASAP7_75t_R | A to Y rise | B=1 | one state |
| tt | NAND2xp5_ASAP7_75t_R | A to Y fall | B=1 | one state |
| tt | NAND2xp5_ASAP7_75t_R | B to Y rise | A=1 | one state |
| tt | NAND2xp5_ASAP7_75t_R | B to Y fall | A=1 | one state |
| tt | BUFx2_ASAP7_75t_R | A to Y rise |  | one state |
| tt | BUFx2_ASAP7_75t_R | A to Y fall |  | one state |
| ss | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=0 | 0.007 % |
| ss | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.007 % |
| ss | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=0 | 0.010 % |
| ss | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.006 % |
| ss | DFFHQNx1_ASAP7_75t_R | CLK to QN rise |  | one state |
| ss | DFFHQNx1_ASAP7_75t_R | CLK to QN fall |  | one state |
| ss | SDFHx1_ASAP7_75t_R | CLK to QN rise | SE=1 D=1 | 0.083 % |
| ss | SDFHx1_ASAP7_75t_R | CLK to QN fall | SE=0 SI=1 | 0.823 % |
| ss | DLLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| ss | DLLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| ss | DLLx1_ASAP7_75t_R | D to Q rise | CLK=0 | one state |
| ss | DLLx1_ASAP7_75t_R | D to Q fall | CLK=0 | one state |
| ss | DHLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| ss | DHLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| ss | DHLx1_ASAP7_75t_R | D to Q rise | CLK=1 | one state |
| ss | DHLx1_ASAP7_75t_R | D to Q fall | CLK=1 | one state |
| ss | INVx1_ASAP7_75t_R | A to Y rise |  | one state |
| ss | INVx1_ASAP7_75t_R | A to Y fall |  | one state |
| ss | NAND2xp5_ASAP7_75t_R | A to Y rise | B=1 | one state |
| ss | NAND2xp5_ASAP7_75t_R | A to Y fall | B=1 | one state |
| ss | NAND2xp5_ASAP7_75t_R | B to Y rise | A=1 | one state |
| ss | NAND2xp5_ASAP7_75t_R | B to Y fall | A=1 | one state |
| ss | BUFx2_ASAP7_75t_R | A to Y rise |  | one state |
| ss | BUFx2_ASAP7_75t_R | A to Y fall |  | one state |
| ff | ICGx1_ASAP7_75t_R | CLK to GCLK rise | ENA=0 SE=1 | 0.020 % |
| ff | ICGx1_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.020 % |
| ff | ICGx4_ASAP7_75t_R | CLK to GCLK rise | ENA=1 SE=1 | 0.020 % |
| ff | ICGx4_ASAP7_75t_R | CLK to GCLK fall | ENA=1 SE=1 | 0.014 % |
| ff | DFFHQNx1_ASAP7_75t_R | CLK to QN rise |  | one state |
| ff | DFFHQNx1_ASAP7_75t_R | CLK to QN fall |  | one state |
| ff | SDFHx1_ASAP7_75t_R | CLK to QN rise | SE=1 D=1 | 0.144 % |
| ff | SDFHx1_ASAP7_75t_R | CLK to QN fall | SE=0 SI=1 | 0.199 % |
| ff | DLLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| ff | DLLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| ff | DLLx1_ASAP7_75t_R | D to Q rise | CLK=0 | one state |
| ff | DLLx1_ASAP7_75t_R | D to Q fall | CLK=0 | one state |
| ff | DHLx1_ASAP7_75t_R | CLK to Q rise |  | one state |
| ff | DHLx1_ASAP7_75t_R | CLK to Q fall |  | one state |
| ff | DHLx1_ASAP7_75t_R | D to Q rise | CLK=1 | one state |
| ff | DHLx1_ASAP7_75t_R | D to Q fall | CLK=1 | one state |
| ff | INVx1_ASAP7_75t_R | A to Y rise |  | one state |
| ff | INVx1_ASAP7_75t_R | A to Y fall |  | one state |
| ff | NAND2xp5_ASAP7_75t_R | A to Y rise | B=1 | one state |
| ff | NAND2xp5_ASAP7_75t_R | A to Y fall | B=1 | one state |
| ff | NAND2xp5_ASAP7_75t_R | B to Y rise | A=1 | one state |
| ff | NAND2xp5_ASAP7_75t_R | B to Y fall | A=1 | one state |
| ff | BUFx2_ASAP7_75t_R | A to Y rise |  | one state |
| ff | BUFx2_ASAP7_75t_R | A to Y fall |  | one state |

## Pin capacitance

The largest capacitance over the pin's states is written, and the spread is the range over them.

| corner | cell | pin | rise (fF) | fall (fF) | spread over states |
|---|---|---|---|---|---|
| tt | ICGx1_ASAP7_75t_R | CLK | 2.104 | 2.110 | one state |
| tt | ICGx1_ASAP7_75t_R | ENA | 0.422 | 0.421 | one state |
| tt | ICGx1_ASAP7_75t_R | SE | 0.413 | 0.414 | one state |
| tt | ICGx4_ASAP7_75t_R | CLK | 2.106 | 2.112 | one state |
| tt | ICGx4_ASAP7_75t_R | ENA | 0.422 | 0.422 | one state |
| tt | ICGx4_ASAP7_75t_R | SE | 0.413 | 0.414 | one state |
| tt | DFFHQNx1_ASAP7_75t_R | CLK | 0.469 | 0.470 | rise 0.469 to 0.469, fall 0.470 to 0.470 |
| tt | DFFHQNx1_ASAP7_75t_R | D | 0.560 | 0.546 | one state |
| tt | SDFHx1_ASAP7_75t_R | CLK | 0.469 | 0.469 | rise 0.469 to 0.469, fall 0.469 to 0.469 |
| tt | SDFHx1_ASAP7_75t_R | D | 0.532 | 0.529 | one state |
| tt | SDFHx1_ASAP7_75t_R | SE | 1.052 | 1.048 | one state |
| tt | SDFHx1_ASAP7_75t_R | SI | 0.568 | 0.564 | one state |
| tt | DLLx1_ASAP7_75t_R | CLK | 0.470 | 0.470 | rise 0.470 to 0.470, fall 0.470 to 0.470 |
| tt | DLLx1_ASAP7_75t_R | D | 0.558 | 0.543 | one state |
| tt | DHLx1_ASAP7_75t_R | CLK | 0.468 | 0.469 | rise 0.468 to 0.468, fall 0.469 to 0.469 |
| tt | DHLx1_ASAP7_75t_R | D | 0.552 | 0.537 | one state |
| tt | INVx1_ASAP7_75t_R | A | 0.615 | 0.615 | one state |
| tt | NAND2xp5_ASAP7_75t_R | A | 0.489 | 0.478 | one state |
| tt | NAND2xp5_ASAP7_75t_R | B | 0.515 | 0.515 | one state |
| tt | BUFx2_ASAP7_75t_R | A | 0.531 | 0.531 | one state |
| ss | ICGx1_ASAP7_75t_R | CLK | 1.975 | 1.981 | one state |
| ss | ICGx1_ASAP7_75t_R | ENA | 0.394 | 0.394 | one state |
| ss | ICGx1_ASAP7_75t_R | SE | 0.389 | 0.390 | one state |
| ss | ICGx4_ASAP7_75t_R | CLK | 1.977 | 1.984 | one state |
| ss | ICGx4_ASAP7_75t_R | ENA | 0.394 | 0.394 | one state |
| ss | ICGx4_ASAP7_75t_R | SE | 0.388 | 0.390 | one state |
| ss | DFFHQNx1_ASAP7_75t_R | CLK | 0.442 | 0.442 | rise 0.442 to 0.442, fall 0.442 to 0.442 |
| ss | DFFHQNx1_ASAP7_75t_R | D | 0.524 | 0.512 | one state |
| ss | SDFHx1_ASAP7_75t_R | CLK | 0.442 | 0.442 | rise 0.441 to 0.442, fall 0.442 to 0.442 |
| ss | SDFHx1_ASAP7_75t_R | D | 0.495 | 0.494 | one state |
| ss | SDFHx1_ASAP7_75t_R | SE | 1.002 | 1.000 | one state |
| ss | SDFHx1_ASAP7_75t_R | SI | 0.532 | 0.531 | one state |
| ss | DLLx1_ASAP7_75t_R | CLK | 0.443 | 0.443 | rise 0.443 to 0.443, fall 0.443 to 0.443 |
| ss | DLLx1_ASAP7_75t_R | D | 0.522 | 0.509 | one state |
| ss | DHLx1_ASAP7_75t_R | CLK | 0.441 | 0.441 | rise 0.441 to 0.441, fall 0.441 to 0.441 |
| ss | DHLx1_ASAP7_75t_R | D | 0.516 | 0.503 | one state |
| ss | INVx1_ASAP7_75t_R | A | 0.574 | 0.574 | one state |
| ss | NAND2xp5_ASAP7_75t_R | A | 0.454 | 0.446 | one state |
| ss | NAND2xp5_ASAP7_75t_R | B | 0.480 | 0.480 | one state |
| ss | BUFx2_ASAP7_75t_R | A | 0.504 | 0.504 | one state |
| ff | ICGx1_ASAP7_75t_R | CLK | 2.302 | 2.309 | one state |
| ff | ICGx1_ASAP7_75t_R | ENA | 0.464 | 0.464 | one state |
| ff | ICGx1_ASAP7_75t_R | SE | 0.455 | 0.456 | one state |
| ff | ICGx4_ASAP7_75t_R | CLK | 2.304 | 2.311 | one state |
| ff | ICGx4_ASAP7_75t_R | ENA | 0.464 | 0.464 | one state |
| ff | ICGx4_ASAP7_75t_R | SE | 0.455 | 0.456 | one state |
| ff | DFFHQNx1_ASAP7_75t_R | CLK | 0.512 | 0.512 | rise 0.512 to 0.512, fall 0.512 to 0.512 |
| ff | DFFHQNx1_ASAP7_75t_R | D | 0.621 | 0.609 | one state |
| ff | SDFHx1_ASAP7_75t_R | CLK | 0.511 | 0.511 | rise 0.511 to 0.511, fall 0.511 to 0.511 |
| ff | SDFHx1_ASAP7_75t_R | D | 0.595 | 0.592 | one state |
| ff | SDFHx1_ASAP7_75t_R | SE | 1.135 | 1.131 | one state |
| ff | SDFHx1_ASAP7_75t_R | SI | 0.630 | 0.627 | one state |
| ff | DLLx1_ASAP7_75t_R | CLK | 0.512 | 0.512 | rise 0.512 to 0.512, fall 0.512 to 0.512 |
| ff | DLLx1_ASAP7_75t_R | D | 0.619 | 0.606 | one state |
| ff | DHLx1_ASAP7_75t_R | CLK | 0.510 | 0.511 | rise 0.510 to 0.510, fall 0.511 to 0.511 |
| ff | DHLx1_ASAP7_75t_R | D | 0.613 | 0.599 | one state |
| ff | INVx1_ASAP7_75t_R | A | 0.678 | 0.678 | one state |
| ff | NAND2xp5_ASAP7_75t_R | A | 0.541 | 0.531 | one state |
| ff | NAND2xp5_ASAP7_75t_R | B | 0.568 | 0.568 | one state |
| ff | BUFx2_ASAP7_75t_R | A | 0.573 | 0.574 | one state |
