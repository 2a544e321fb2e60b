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
     - tests/response.test (the second-order and one-pole ramp responses against hand calculations, and the fallback for complex poles), and the ladders of every sample net in make test, against which reports/nets.md gives both forms' errors. The gated figures come from the current source (bin/ovenwire check --part gate).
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
     - The fault beta_1000 on signoff/ovenwire.toml, which the derate check against the ladders on x4_m4_300 at ss must catch, and tests/parasitics.test (spef-1), which holds one section of x4_m4_300's SPEF at ss to setRC.tcl, its length and the profile.
   * - At the paper's current density a 300 um M4 net rises 0.036 K by itself, so the derate is almost all corner temperature.
     - high
     - The self-heating share of each derate is reported on its own line, F - 1 is checked against a hand calculation, and stress nets at 1e11 A/m2 rise by about 12 K.
     - The self-heating share is in every NET.profile.csv and NET.model.csv, the Elmore ratio less 1 is held to the hand calculation to 1e-5 at ss and ff (tests/nets.test, elmore-1 and elmore-2), each edge's net derate is held to a hand calculation of its formula (tests/nets.test, derate-1) and to the ladders (bin/ovenwire check --part ladder in make test), and the sample holds two stress nets at 1e11 A/m2. These rise by 0.83 K on 300 um of M4 and 1.44 K on 150 um of M7, not the 12 K that the review estimated.
   * - CI does not close in 60 minutes on two cores with three enable states at every point.
     - high
     - The slowest enable state is chosen at the grid's four corners and centre, each run measures both edges, the step follows the slower of the input slew and the expected output edge, and the ICGx4 fault is rebuilt at tt only.
     - The CI time on two cores in the method document, measured at each landing that adds simulations.
   * - A net left out of the derate file silently gets 1.0 in OpenSTA, 22.6 % low at ss.
     - high
     - Every net gets its lines, and the file ends with a check that raises a Tcl error for any driven net of the loaded design that it does not list. A net with no thermal solution or no model stops the parasitics stage, and no file of that corner is written.
     - tests/parasitics.test (derate-2: every sample net has its lines and the closing check lists every net; refuse-1 and refuse-5: a net with no solution, and a corner with no driver fit, leave no file; sta-3: a net the file does not list raises the error in OpenSTA) and tests/sta.test (stage-3).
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
     - tests/sta.test (two-flops-1: the launch flop's late and the capture flop's early clock arrival agree within 1e-3 ps in OpenSTA; two-flops-2: with the -early lines taken out by the patch tests/faults/early_derate_missing.patch they differ by (1 - F) times the wire delay), and tests/parasitics.test (derate-2).
   * - The kit's .sp netlists carry extracted R and C, yet both kit-table rows held them to the 25 % median for plain netlists.
     - medium
     - signoff/ovenwire.toml tightens the median bound to 10 %, the bound for extracted netlists. The signoff command counts every ASAP7 netlist as plain, so the tightening is the project's.
     - signoff run signoff/ovenwire.toml and signoff run signoff/drivers.toml (reference), each tightened to 10 %.
   * - The gated net delay includes 150 ps of gate at ss, so a 5 % allowance of 9 ps hides the whole 6.8 ps temperature effect of a 30 ps wire.
     - high
     - Each sample ladder also runs at T_ref, delay is measured from driver pin to load pin, and both the model's wire delay and the T_ref delay times F are held to the hot ladder.
     - bin/ovenwire ladder in make test runs every sample net hot and at T_ref, and bin/ovenwire check --part ladder holds each edge's derate to both runs on every net and corner.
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
     - The check stayed as stated, and in the CI run of commit 3b53fa3 stress_x4_m4_300 at ss came out 4.83 % long on the rise (0.97 of its allowance). F is now taken from the model's own hot and T_ref figures (the case below), which follow the driver.
     - bin/ovenwire check --part ladder on every sample net, corner and edge in make test.
   * - Forty random held-out nets at three corners were within 5 % or 2 ps on delay at 216 of 240 points, on load-pin slew at 135 and on pin-to-pin wire delay at 157, and the model had never been held to a transistor ladder in the project.
     - high
     - Every sample net runs as a 40-section ladder with the ICG and the load cell's netlists, hot and at T_ref, at the three corners, and the model's figures are held to it by the net gate, with the driver's current source (the case below).
     - bin/ovenwire ladder and bin/ovenwire check --part gate in make test, and reports/nets.md.
   * - A source whose resistance changes during the edge has no single b1*, b2* and b3*: on ICGx4's rise at tt into 300 um of M4 each 10 % change of the resistance moves b1* by 2.4 %, and a single Rs refitted on lumped and pi loads raised the lumped fit error to about 7 %.
     - high
     - The source is the ICG's current source: the current that the cell drives into its output held at 13 levels, over time, at every grid slew and both edges (ngspice, decks/csm.sp), with a pin capacitance fitted at each slew on the lumped grid loads. The gated calculation is one fixed-count time-domain solve (1000 trapezoidal steps, the window doubled at most six times) of that source into the pi model of the hot line, with the far end taken from the pin through the line's own cubic, which gives the pin and the far end together.
     - bin/ovenwire check --part gate on every sample net, corner and edge in make test, signoff run signoff/drivers.toml on the view that the same source writes, tests/drive.test (the solve of a ramp table against the closed forms of the lumped load, the pi and the third-order line) and tests/csm.test.
   * - The net gate can be emptied: a net whose effective capacitance did not settle was to be left out of the gate, and a class left out stood in signoff/pending.
     - medium
     - Every sample net is judged at every corner and edge, and a net whose solve gives no figures is a failed point. No class is left out.
     - tests/nets.test (gate-4: a source that stops short of the swing fails the gate with its reason; gate-3: a corner with no source fails; gate-2: one edge within the bound and one past it).
   * - The Rs-swap fault may test nothing once the source changes: with a current source the only Rs left is the paper's reported one, and swapping it moves no table or net figure.
     - medium
     - The patch swaps what sets each edge's output strength in the chosen source, the held-output currents, and keeps each edge's own pin capacitance.
     - The fault rise_fall_rs_swapped on signoff/drivers.toml (the view's playback of ICGx1 must miss) and rise_fall_rs_swapped_net on signoff/ovenwire.toml (the gate must fail on x1_m4_150 at tt), both with tests/faults/rs_swapped.patch.
   * - A wrong beta in the model would move a ladder that took its coefficient from the model by as much as the model, and no check would see it.
     - high
     - decks/ladder.sp states tc1 = 4.3e-3 from 0 C itself and brings each section from the layer RC's 25 C to 0 C by its own coefficient.
     - tests/ladder.test (deck-3, with the model's beta set to 4.3) and the fault beta_1000 on signoff/ovenwire.toml, which the F check on x4_m4_300 at ss must catch.
   * - SDFHx1 loads at ngspice's default abstol took 274 to 853 s a ladder run and aborted once at ff.
     - high
     - The ladder deck sets abstol to 1e-10 A and says why.
     - reports/ladder.md (bin/ovenwire ladder-study), which runs an SDFHx1 net and the longest ICGx4 net at both abstols and with 100 sections in place of 40.
   * - The third-order denominator of every net has a complex pole pair: ICGx4 on 300 um of M4 at tt gives roots at -5.2e9 and -3.20e10 +/- j2.23e10 per second, and a bare line (1 + x/2 + x^2/24 + x^3/720) at -2.46 and -13.8 +/- j10.1, so a code that falls back to the one-pole b1' on poles that are not real would send every net to a response 5.8 % late and 33 % wide.
     - high
     - The cubic is solved as one real pole and a damped pair (or three real poles), the response sums the conjugate residues, a net that fails the Hurwitz check fails with no fallback, and the first crossing of each level is bracketed by a forward scan before the bisection.
     - tests/line3.test (ngspice-1: 300 um of M4 behind a 20 ps ramp, 975 ohm and 1.2 fF, third order within 0.1 % of ngspice on the same 200-section circuit in delay and slew; walk-1 to walk-5: b1 to b3 of the walk against Eqs. 14, 15, 18, 19 and a hand calculation) and tests/response.test (cubic-1 to cubic-4: the bare line's roots; hurwitz-1 to hurwitz-3; first-1 to first-4: the first crossing of a ringing response).

Cases found in runs
-------------------

These cases were found in the project's own runs after the reviews, and changed the design.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With F the wire's Elmore ratio, the T_ref SPEF and the derate gave OpenSTA load-pin arrivals up to 19.5 ps later than the hot SPEF (x4_m4_480 at ss, 3.6 times the 1 % allowance), on 46 of 62 net edges at ss and 26 at ff in the CI run of commit 3b53fa3. OpenSTA's -net_delay derate scales the wire delay alone, while the hotter wire shields its driver, whose pin then moves earlier, and the ladders show the same.
     - high
     - Each edge gets its own derate, the model's change of the load-pin arrival from T_ref to hot over its T_ref wire delay, so that the wire delay carries the driver's change as well. The model is run a second time with every section at T_ref for it.
     - bin/ovenwire check --part sta in make test (the derated arrival within 1 % or 0.5 ps of the hot one on every net, corner and edge), bin/ovenwire check --part ladder (each edge's derate against the ladders), tests/nets.test (derate-1 to derate-3) and tests/parasitics.test (derate-1).
   * - Method said the source follows the transistor where the wire shields the pin; there it gives the pi's: x4_m2_300, tt rise, 27.92 ps, ladder 22.25 ps.
     - low
     - Method names the held figures; no check holds the pin figures.
     - No check.

Cases of the review of the net derate
-------------------------------------

The change above was reviewed with only the specification and a description of the change. The reviewer worked each case in OpenSTA 3.1.0 on a made-up library and made-up 40-section SPEFs of a 96 fF net, 3000 ohm at T_ref and 3870 ohm hot, whose driver shields as the ICGs do.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - OpenSTA derates delays and never slews, so with the arrival at the clock pin exact the derated view gave the clock pin a 609.6 ps slew against 684.9 ps hot, and the flop's output arrived 3.8 ps early, with hold slack 3.05 ps optimistic.
     - high
     - The derated view is declared to give the clock-pin arrival only, and the user guide sends the load's clock-to-output delay and its checks to the hot SPEF. The load-pin slews of both views stand side by side in reports/sta.md.
     - reports/sta.md (load slew table), and the row sta:derate-load-slew in signoff/pending, which holds the part not built: timing past the clock pin through the derated view is not measured on the sample.
   * - A derate belongs to OpenSTA's mode, so with ss and ff scenes on one mode the ff file sourced after the ss file moved the ss arrival 52.9 ps early with no message.
     - high
     - The derate file first checks the session and stops with a Tcl error when its mode serves more than one scene. The guide says to give each corner its own mode.
     - tests/parasitics.test (sta-6: two corners on the default mode).
   * - A line for a net replaces a design-wide -net_delay derate on it, so a flow's 1.05 and 0.95 margins on the clock nets vanished (157.53 ps late and early, where F times 1.05 is 165.41 ps).
     - medium
     - The file and the guide say that its lines replace a design-wide net derate and that a flow margin must be multiplied into its factors. The file takes no margin of its own, since no margin is the project's to choose.
     - The derate file's header and the user guide. No test.
   * - One factor a net serves one load. A second flop tapped at section 4 of 40 needed a factor of 0.592 where the far load needed 1.155.
     - medium
     - The sample has one load a net, and branching trees come in a later release. The file's closing check stops with a Tcl error on a listed net with more than one load pin.
     - tests/parasitics.test (sta-5).
   * - The closing check raised an error for every driven net that the file does not list, which in a real design is every data net.
     - medium
     - The check covers only the nets that a gating driver (a cell of role driver in the cells table, the two ICGs) drives.
     - tests/parasitics.test (sta-4: in the two-flop design the ICG nets are named and the data net, which a flop drives, is not; sta-3).
   * - write_sdf leaves derates out, so an SDF written from the derated session holds the T_ref delays. At three decimals two rounded arcs can miss a 0.001 ps round trip.
     - low
     - The SDF is written from the hot session only, with -digits 6, and the guide says so.
     - bin/ovenwire check --part sta in make test (the SDF alone within 0.001 ps of the hot arrival and wire delay) and tests/sta.test (stage-2, sdf-1, sdf-2).

Cases of the review of the refusals
-----------------------------------

The change that made the stages refuse stale and garbled inputs (the ladder file's record of its inputs, the derate file's cell and Elmore checks, the T_ref view of the sta stage, and the bounds of the source fits) was reviewed with the specification, the plan and the change. The reviewer ran each case on a copy of a full build of the sample.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ladder file recorded its inputs by absolute path, and its readers checked only those files. In a copy of the tree whose sample gave x4_m4_300 600 um in place of 300 um, the ladder check read the 300 um ladders as current and passed, a tree that was moved refused its own current ladders as made from files that were gone, and the ss file copied to tt was read as a tt ladder.
     - medium
     - The ladder file records its corner, each input under a name (deck, model card, BSIM-CMG library, header, LEF, layer RC, declared stack and each cell's netlist) with its checksum, and each net's driver, load, layer, length, slew and density. Its readers work the inputs out again from the build, kit and nets that they read, and refuse another corner, a changed checksum or a changed net, naming it.
     - tests/ladder.test (fresh-3: the copy's net 600 um long; fresh-4: each field of a net changed; fresh-5: a moved tree; fresh-6: another corner's file) and tests/nets.test (gate-5: the gate and ladder checks of bin/ovenwire on a changed sample).
   * - The check of each derated wire delay against the T_ref one times the factor takes its limit from OpenSTA's single precision at the load-pin arrival, which is about 3000 ps on the fall edge. At tt, where a factor is about 1.0003, a 25 um net's wire of about 1 ps moves by about 1e-4 ps when its factor is dropped or its rise and fall are swapped, inside the fall limit of 3.4e-4 ps, so four short nets with their factors swapped passed at tt.
     - low
     - The fall edge takes a source latency of minus half the period, so both edges reach the clock port at 0 ps and each arrival stays near the wire's own delay, and the paths are read with six decimals. The limit falls to the printed digit and the factor's rounding, and a rise and fall swap on the 25 um nets at tt fails.
     - tests/sta.test (stage-5: the factors of a 25 um net swapped at tt; derate-1 to derate-3, check-1).
   * - The reader of the source fits refused a pin capacitance only at or past the ends of the fit's 0 to 4 fF range, while the fit refuses a best within 0.0248 fF of an end. An ICGx4 source at ss edited to 3.999 fF was read, and its x4_m4_300 delay moved from 291.9 to 297.5 ps with the gate still passing.
     - low
     - The fit and the reader take one end margin, twice the last bracket of the golden sections (0.0248 fF), and the reader refuses a value within it, naming the file and line.
     - tests/drive.test (fits-2: 0.0249 and 3.9751 fF read, 0.0248 and 3.9752 fF refused, and the margin against a hand calculation).
   * - OpenSTA's find_elmore gives 0, not an empty value, where a net has no Elmore model, so the derate file sourced before any SPEF or under dmp_ceff_two_pole blamed a hot SPEF. A net with another load cell was also blamed on a hot SPEF, since the load's pin capacitance moves the Elmore delay.
     - low
     - The file's check names the load cell of each listed net and refuses another load before it compares the Elmore delay, and an Elmore delay of 0 stops the file with a message that asks for the T_ref SPEF and a calculator that keeps the Elmore model.
     - tests/parasitics.test (sta-9: a DHLx1 load on x4_m4_300; sta-10: no SPEF read, and dmp_ceff_two_pole).

Cases of the sixth review
-------------------------

The repair that gives every build file a record of its corner and inputs, puts the model's constants into the ladder record, and lets the beta fault rebuild its net's ladders was reviewed with the CI budget by one reviewer given the specification, the plan and the repair's text, who read the stages' code and worked figures from a build without running ngspice.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ladder file left the model's constants out of its record, so that the beta fault could hold a patched model to unchanged ladders, though every hot section's temperature is computed with them. With k_insulator 0.125 in place of 0.12, the ladder check of x4_m4_300 at tt still passed.
     - medium
     - The record holds the model's constants and the profile code by checksum, and the checksum of every net's hot and T_ref deck as the code writes it now, so any change that moves a deck makes the ladders stale. The beta fault rebuilds x4_m4_300's model and ladders at ss under the patch. The deck keeps copper's own coefficient, so the rebuilt ladders move the net's mean only from 100.1205 to 100.1234 C, and the patched derate of 3.18 still misses them (554.9 ps against 209.97 ps).
     - tests/ladder.test (fresh-11: k_insulator 0.125 and beta times 1000; deck-7; run-1; fresh-10: an edited row or net line; fresh-12: an ss file relabelled tt), and the fault beta_scaled_by_1000 of signoff/ovenwire.toml.
   * - A rule of "a higher Elmore delay means a hot SPEF" names the wrong cause. At ff (0 C, below T_ref) the hot Elmore delay of x4_m4_300 rise is 159.216 ps against 176.240 ps at T_ref, and the T_ref SPEF is one file at every corner, so the ss derate file sourced at tt sees 175.983 ps against its 175.817 ps and looks hot.
     - medium
     - The derate file lists each net's hot Elmore delay beside its T_ref one, names a hot SPEF only when OpenSTA's figure matches the hot one, and otherwise prints all three figures and says that the SPEF or corner is not the one it was written for. It also holds the linked library's operating conditions to its corner.
     - tests/parasitics.test (sta-8: the ss file at tt; derate-4: the ff hot SPEF with the ff file; sta-12: a T_ref SPEF with a resistance set to 0).
   * - With fit records relative to the build, the net study, which copies the library, fit files, current tables and netlists into build/study but no characterisation, would refuse its own fits before any net.
     - medium
     - The study copies every file under the build that a copied file's record names, and stops, naming the record, when one is missing.
     - tests/netsreport.test (study-7: nets::fits and nets::sources read on a study copy with the main build moved away).

