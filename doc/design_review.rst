Design review
=============

Each row is a failing case found in the plan before design work, worked by hand calculation from the kit's tables, setRC.tcl and the LEF, with its severity, the fix, and the test or run that covers it. The cases of the second review were found by reading the plan and were not simulated when they were found. A covering test that is not built yet names its row in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A fixed ramp behind Rs and Cp cannot fit ICGx1 at tt: over 0.72 to 46.08 fF the delay grows 4.05 ps/fF and the slew 8.85 ps/fF, a ratio of 2.2 where one resistance gives 3.17, and the best fixed-ramp fit missed by 16 to 20 %.
     - high
     - The ramp lengthens with load (Delta = Delta0 + k C), a net's C is its effective capacitance, and the fit is written as its own Liberty view for the signoff command to play back.
     - signoff run signoff/drivers.toml (arcs and reference on the fitted view, and the fault rise_fall_rs_swapped), tests/fit.test, and tests/ceff.test, whose effective capacitance is held to a second ngspice simulation within 1 % of delay, driven by a source whose ramp lengthens with load.
   * - The one-pole b1' response on 300 um of M4 driven by ICGx4 is 5.8 % late in delay and 33 % wide in slew against an exact line.
     - high
     - Delay and slew at the thresholds come from the second-order form with b1* and b2*. The one-pole figures are reported beside with their own error.
     - tests/response.test (the second-order and one-pole ramp responses against hand calculations, and the fallback for complex poles). The ladder comparison is not built yet: nets:ladder-runs.
   * - A uniform 40-segment thermal deck on 300 um of M4 misses Eq. 11 by 1.8 %, and solving for absolute temperature puts ngspice's tolerance far above a 30 mK rise.
     - high
     - Segments of at most L_D/4 near the ends and L_D elsewhere, and the deck solves for the rise above the layer below.
     - bin/ovenwire check --part thermal on every sample net at the three corners in make test, and tests/thermaldeck.test (deck-2: a uniform 40-segment deck on 300 um of M4 misses the mean by 1.84 %).
   * - Yosys cannot map a design with a library of ICGs and flops alone (abc stops with "Current library is not available").
     - medium
     - INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R and BUFx2_ASAP7_75t_R are characterised into the library (the NAND from the third review below).
     - The map stage in make test, which maps tests/cases/gated_counter.v with each corner's written library and links it in OpenSTA, and signoff run signoff/ovenwire.toml, which judges the three cells through its [[cell]] entries.
   * - beta scaled by 1000 moves tt wire resistance by only 0.4 to 0.6 %, inside the ladder bound.
     - medium
     - The fault names the ss, ff and stress nets, and a hand check of one SPEF segment resistance fails at every corner.
     - Not built yet: fault:beta-1000, nets:spef.
   * - At the paper's current density a 300 um M4 net rises 0.036 K by itself, so the derate is almost all corner temperature.
     - high
     - The self-heating share of each derate is reported on its own line, F - 1 is checked against a hand calculation, and stress nets at 1e11 A/m2 rise by about 12 K.
     - The self-heating share is in every NET.profile.csv and NET.model.csv, F - 1 is held to the hand calculation to 1e-5 at ss and ff (tests/nets.test, derate-1 and derate-2), and the sample holds two stress nets at 1e11 A/m2. These rise by 0.83 K on 300 um of M4 and 1.44 K on 150 um of M7, not the 12 K that the review estimated. The derate file is not built yet: nets:derate.
   * - CI does not close in 60 minutes on two cores with three enable states at every point.
     - high
     - The slowest enable state is chosen at the grid's four corners and centre, each run measures both edges, the step follows the slower of the input slew and the expected output edge, and the ICGx4 fault is rebuilt at tt only.
     - The CI time on two cores in the method document, measured at each landing that adds simulations.
   * - A net left out of the derate file silently gets 1.0 in OpenSTA, 22.6 % low at ss.
     - high
     - Every net with a thermal solution gets its line, and a net with none gets a Tcl error.
     - Not built yet: nets:derate.
   * - Sample nets fall outside the characterised axes (ICGx1 on 300 um of M4 loads 57.3 fF against 46.08 fF).
     - medium
     - Each cell has its own axes, ICGx1 stays at or below 150 um in the sample, and a point off the axes is refused.
     - tests/characterise.test (axis-1 to axis-5), tests/table.test (bilinear-6, bilinear-7), and tests/nets.test (sample-2), which holds every sample net's slew and wire-plus-load capacitance inside its driver's axes.
   * - Lumping c dx on one node makes a 300 um line 1.2 % late and 1.5 % wide.
     - medium
     - The ladder and the SPEF use pi sections.
     - decks/ladder.sp and the SPEF use the same 40 pi sections. tests/parasitics.test (spef-6, spef-7) runs the T_ref SPEF of x4_m4_300 in ngspice against the exact distributed line, driven by an ideal step with its far end open: the pi sections agree within 0.01 % at 50 % and 90 %, where each section's capacitance lumped on its far node is 2.5 % late. The review's 1.2 % was worked with a driver and a load pin, which take part of the delay.
   * - Eq. 9 leaves out the factor (1 + beta T) of the Joule heat, 1.43 times at ss.
     - low
     - The paper's form is kept and the difference is reported beside each profile.
     - The factor is printed in every NET.profile.csv, and tests/thermal.test (solve-3) checks it.
   * - sinh overflows above L/L_D = 710 (845 um of M4).
     - low
     - Eq. 10 is evaluated in exponential form, with a test at 2 mm.
     - tests/thermal.test (shape-1, shape-2).
   * - Row 5 of the paper's Table 3 recomputes to 373.4 ps against the paper's 375.4 ps.
     - low
     - The recomputed column is reported beside the paper's and is not a pass mark.
     - reports/table3.md, written by bin/ovenwire table3, gives 373.4 ps for row 5 and agrees within 0.1 ps on the other seven rows.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - NET.spef already holds hot resistances, and loading the derate file on top of it counts the heating twice (129 ps becomes 167 ps at ss).
     - high
     - A SPEF at T_ref is written as the named partner of the derate file, and both files and the guide say that NET.spef is never derated.
     - The headers of NET.spef, NET.tref.spef and the derate file name their partners (tests/parasitics.test, spef-4 and derate-2), and the user guide gives the two load sequences, which the sta stage of make test runs for every net (sta/nets.tcl; tests/sta.test, stage-2).
   * - A derate below 1 at ff written with -late only makes setup slack 9.6 ps optimistic between two equal clock wires.
     - high
     - Each -late line gets an -early line with the same factor, and a two-flop setup case at ff with equal clock wires must show zero skew.
     - tests/sta.test (two-flops-1: the launch flop's late and the capture flop's early clock arrival agree within 1e-3 ps in OpenSTA; two-flops-2: with the -early lines taken out by the patch tests/faults/early_derate_missing.patch they differ by 13.4 ps, (1 - F) times the wire delay), and tests/parasitics.test (derate-2).
   * - The kit's .sp netlists carry extracted R and C, yet both kit-table rows held them to the 25 % median for plain netlists.
     - medium
     - signoff/ovenwire.toml tightens the median bound to 10 %, the bound for extracted netlists. The signoff command counts every ASAP7 netlist as plain, so the tightening is the project's.
     - signoff run signoff/ovenwire.toml and signoff run signoff/drivers.toml (reference), each tightened to 10 %.
   * - The gated net delay includes 150 ps of gate at ss, so a 5 % allowance of 9 ps hides the whole 6.8 ps temperature effect of a 30 ps wire.
     - high
     - Each sample ladder also runs at T_ref, delay is measured from driver pin to load pin, and both the model's wire delay and the T_ref delay times F are held to the hot ladder.
     - Not built yet: nets:ladder-tref.
   * - Every net's profile is symmetric, so a bug that reuses the first end section for the last, or reads r(L - x), passes the eta and lambda checks.
     - medium
     - Unit tests of eta and lambda on a profile whose end sections differ in level and shape, against independent integrals, and on its mirror image.
     - tests/quadrature.test, on a plateau with a quadratic foot at one end and a quartic foot at the other, and on its mirror image.

Cases of the third review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Nine or ten new arc tables at three corners and the ladder and pi-load runs come to 58 to 70 minutes on two idle cores, and SDFHx1 runs took 274 to 853 s a run at ngspice's default abstol of 1e-12 A where 1e-10 A took 10 to 40 s.
     - high
     - Every deck that simulates a flop or latch sets abstol to 1e-10 A, SDFHx1 was timed at each corner before the budget was fixed, and CI is sized to about 40 minutes on two idle cores.
     - reports/abstol.md (bin/ovenwire abstol: every arc's probe points at both abstols), and the CI time on two cores in the method document.
   * - Yosys 0.69's abc refuses a library whose only logic cells are an inverter and a buffer ("Library with only 2 cell classes cannot be used").
     - medium
     - NAND2xp5_ASAP7_75t_R joins the mapping cells, so that a four-bit counter with an enable maps beside the flops.
     - The map stage in make test on tests/cases/gated_counter.v at every corner.
   * - A hand calculation on linear circuits put the T_ref wire delay times F within 4.8 % of the hot wire delay for ICGx4 on 300 um of M4 at ss, close to the 5 % bound, because the wire delay behind a driver does not scale exactly as the wire's Elmore terms.
     - low
     - The check stays as stated. Were it to miss, F would be taken from the ratio of the model's own hot and T_ref wire delays, with both in the report.
     - bin/ovenwire check --part ladder on every sample net, corner and edge in make test. In the CI run of commit 3b53fa3 stress_x4_m4_300 at ss came out 4.83 % long on the rise (0.97 of its allowance), the closest of any net, and x4_m4_300 4.70 %.
   * - Forty random held-out nets at three corners were within 5 % or 2 ps on delay at 216 of 240 points, on load-pin slew at 135 and on pin-to-pin wire delay at 157, and the model had never been held to a transistor ladder in the project.
     - high
     - Every sample net runs as a 40-section ladder with the ICG and the load cell's netlists, hot and at T_ref, at the three corners, and the model's figures are reported against it. The model's net gate comes with the method change that can meet it.
     - bin/ovenwire ladder in make test, reports/nets.md, and the row nets:model-gate in signoff/pending with its measured worst figures.
   * - A wrong beta in the model would move a ladder that took its coefficient from the model by as much as the model, and no check would see it.
     - high
     - decks/ladder.sp states tc1 = 4.3e-3 from 0 C itself and brings each section from the layer RC's 25 C to 0 C by its own coefficient.
     - tests/ladder.test (deck-3, with the model's beta set to 4.3) and the fault beta_1000 on signoff/ovenwire.toml, which the F check on x4_m4_300 at ss must catch.
   * - SDFHx1 loads at ngspice's default abstol took 274 to 853 s a ladder run and aborted once at ff.
     - high
     - The ladder deck sets abstol to 1e-10 A and says why.
     - reports/ladder.md (bin/ovenwire ladder-study), which runs an SDFHx1 net and the longest ICGx4 net at both abstols and with 100 sections in place of 40.
