# Characterisation method

Every number in the written library comes from ngspice runs of the kit's extracted cell netlists (asap7sc7p5t_28_R.sp, with their PM_ parasitic subcircuits) through bsimcmg.osdi and the corner's model card. The signoff command simulates the same netlists, so both see the same parasitics.

## Corners and thresholds

The corners are the kit's own operating conditions, read at run time from the SEQ RVT Liberty header of each corner together with the thresholds and units.

| corner | model card | supply | temperature | thresholds |
|---|---|---|---|---|
| tt | 7nm_TT.pm | 0.7 V | 25 C | input and output 50 %, slew 10 to 90 %, slew_derate_from_library 1 |
| ss | 7nm_SS.pm | 0.63 V | 100 C | as tt |
| ff | 7nm_FF.pm | 0.77 V | 0 C | as tt |

## Arcs

The related pin is driven by a straight ramp whose time between the slew thresholds is the table's slew, so the full swing takes slew / 0.8. Delay runs from the input's 50 % point to the output's, and the transition from 10 % to 90 % of the output swing. Each run makes a rising and then a falling input edge, so one run gives both output edges. The window after each edge is three ramps plus 60 ps plus two and a half times the output edge expected from the load, and the maximum time step is a fortieth of the slower of the input ramp and that expected edge. A run whose output is not within 2 % of its rail before the next edge is run again with twice the window, at most twice.

Every deck sets `rshunt=1e12`. Without it the operating point of ICGx4 at ff with ENA and SE low did not converge (singular matrix on an internal latch node), and a 1 Tohm shunt moves no delay measurably.

## Side states

A delay table holds the slowest enabling state that the arc allows. For the ICG the states (ENA, SE) = (1, 0), (0, 1) and (1, 1) are simulated at the grid's four corners and its centre, and for each output edge the state that is slowest at the most of these points (then by the summed delay) is used for the whole grid. The three states differ by at most 0.021 % in delay at these points, which is below the simulator's tolerance, so the choice among them changes no table entry measurably. The state chosen for each arc and the spread are in reports/characterisation.md, written by `bin/ovenwire report` in the CI run of commit 2c553a6.

## Pin capacitance

Pin capacitance is the charge drawn through the pin's source over a full swing, less the standing current, divided by the supply, for the rising and the falling edge. The pin is driven with the fastest slew of the cell's axis and the output carries the smallest load of its axis.

| pin | other pins during the run |
|---|---|
| CLK | ENA = 1, SE = 0, so GCLK switches |
| ENA | CLK = 0, SE = 0, so the latch is open |
| SE | CLK = 0, ENA = 0 |

The Liberty `capacitance` is the larger of the two edges. The measurement is checked against Q = C V on a 1.5 fF capacitor behind 2 kohm (tests/characterise.test, pincap-1).

## Axes

| cell | slew (ps) | load (fF) |
|---|---|---|
| ICGx1_ASAP7_75t_R | 5, 10, 20, 40, 80, 160, 320 | 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 |
| ICGx4_ASAP7_75t_R | 5, 10, 20, 40, 80, 160, 320 | 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16 |

ICGx4 drives twice the load of ICGx1, so its load axis is shifted up by one doubling. The slew axis covers the net sample's input slews (15 and 120 ps), and the load axes cover the largest planned nets (ICGx1 up to 150 um, ICGx4 up to 300 um of M4, about 57 fF). A slew or load off a cell's axes is refused.

No points were added to the kit's seven by seven grid. `make study` simulates the middle of every grid cell, in both axes at once, and compares it with bilinear interpolation of the written table. In the run of commit 2c553a6 (reports/grid.md) the largest error was 0.34 of the allowance of 5 % or 2 ps, at 240 ps input slew and the lightest loads. The signoff command's check between grid points passed for every table at the three corners in the same run.

## Agreement with the kit

The signoff command's median error of the delay and slew tables against the kit's own tables, in the CI run of commit 2c553a6, was 2.44 % at tt, 4.05 % at ss and 1.57 % at ff. The configuration holds it to 10 %, the bound for extracted netlists. The median of each slew row of that run's comparison (build/signoff/ovenwire/models/reference.CORNER.csv) lies between 1.3 % and 4.7 %, so the difference is spread over the whole slew axis rather than at its ends.

## CI time

`make test` ran in 333 s (337.6 s for the whole .ci/run with its package installs) on two cores (`taskset -c 0,1`), in a clean clone of commit 2c553a6 with an empty HOME. That run characterised both ICGs at the three corners (six runs of 64 decks and three pin capacitance decks each), ran the unit tests and ran `signoff run signoff/ovenwire.toml`, whose fault rebuilt ICGx4 at tt.

## Rules for parts not built yet

These rules come from the second review of the plan and bind the parts when they are built. Each part stands in signoff/pending until then.

- The derate file is written with a SPEF at T_ref as its named partner, and NET.spef, which already holds hot resistances, is never derated as well (nets:tref-spef).
- Each `-late` derate line has an `-early` line with the same factor, and a two-flop setup case at ff with equal clock wires must show zero skew (nets:early-derate).
- Each sample ladder also runs at T_ref, wire delay is measured from driver pin to load pin, and both the model's wire delay and the T_ref delay times F are held to the hot ladder within 5 % or 2 ps (nets:ladder-tref).
- eta and lambda are tested on a profile whose two end sections differ in level and shape, against independently calculated integrals, and on its mirror image (check:eta-lambda-ends).
- The fitted driver view is held to the 10 % median bound for extracted netlists, as the library is (fit:drivers).
