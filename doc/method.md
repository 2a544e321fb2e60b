# Method

## Cell characterisation

Every number in the written library comes from ngspice runs of the kit's extracted cell netlists (asap7sc7p5t_28_R.sp, with their PM_ parasitic subcircuits) through bsimcmg.osdi and the corner's model card. The signoff command simulates the same netlists, so both see the same parasitics.

### Corners and thresholds

The corners are the kit's own operating conditions, read at run time from the SEQ RVT Liberty header of each corner together with the thresholds and units.

| corner | model card | supply | temperature | thresholds |
|---|---|---|---|---|
| tt | 7nm_TT.pm | 0.7 V | 25 C | input and output 50 %, slew 10 to 90 %, slew_derate_from_library 1 |
| ss | 7nm_SS.pm | 0.63 V | 100 C | as tt |
| ff | 7nm_FF.pm | 0.77 V | 0 C | as tt |

### Cells

| cell | kind | arcs | pin capacitance |
|---|---|---|---|
| ICGx1_ASAP7_75t_R, ICGx4_ASAP7_75t_R | clock gate (driver) | CLK to GCLK | CLK, ENA, SE |
| DFFHQNx1_ASAP7_75t_R | flip-flop on the rising edge, QN only | CLK to QN | CLK in each stored value, D |
| SDFHx1_ASAP7_75t_R | scan flip-flop, QN only, SI stored while SE is high | CLK to QN, slowest state over SE and the other data pin | CLK in each stored value with SE high and low, D, SE, SI |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | CLK to Q at the falling (opening) edge, D to Q while CLK is low | CLK in each stored value, D |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | CLK to Q at the rising (opening) edge, D to Q while CLK is high | CLK in each stored value, D |
| INVx1_ASAP7_75t_R, BUFx2_ASAP7_75t_R | logic | A to Y | A |
| NAND2xp5_ASAP7_75t_R | logic | A to Y with B high, B to Y with A high | A with B high, B with A high |

The functions and clock senses are Liberty's own groups (ff with next_state and clocked_on, latch with enable and data_in, function on each output), and the signoff command's logic check confirms each against the kit's netlist in ngspice. The logic cells are in the library only so that Yosys can map a design with it, since abc refuses a library whose only logic cells are an inverter and a buffer.

### Arcs

The related pin is driven by a straight ramp whose time between the slew thresholds is the table's slew, so the full swing takes slew / 0.8. Delay runs from the input's 50 % point to the output's, and the transition from 10 % to 90 % of the output swing. Each run makes a rising and then a falling input edge, so one run gives both output edges. The window after each edge is three ramps plus 60 ps plus two and a half times the output edge expected from the load, and the maximum time step is a fortieth of the slower of the input slew and that expected edge, since the source's breakpoints already hold the input ramp. On ICGx1 at tt with a 320 ps input and 0.72 fF the rule gives a 15.51 ps rising transition where a fortieth of the faster gives 15.30 ps, inside the arc bound. A run whose output is not within 2 % of its rail before the next edge is run again with twice the window, at most twice.

An arc timed from a clock edge (CLK to Q or QN) runs from a clock that makes three active edges one period apart (decks/clocked.sp). The first stores a 0, and the second and third, which are measured, store a 1 and then a 0, so one run gives both output edges. The data pin moves three quarters of a period after each active edge, while the flop's clock is low or the latch is closed, and the period is twice the window above, so the output settles before the clock returns. The transient starts from no charge on any node (`uic`), because at the default abstol the operating point of a lone SDFHx1 did not converge at tt (singular matrix on an internal node). The measure `ready` holds the output at the stored 0 before the first measured edge, and a run whose output is elsewhere gives no value.

Every deck sets `rshunt=1e12`. Without it the operating point of ICGx4 at ff with ENA and SE low did not converge (singular matrix on an internal latch node), and a 1 Tohm shunt moves no delay measurably. Every deck also sets `abstol=1e-10`, since at ngspice's default of 1e-12 A a flop takes several times as many Newton iterations. reports/abstol.md runs each arc's probe points at both values and gives the largest change and the run times. In its run at commit 83a6ba5 no delay or slew moved by more than 0.32 % (SDFHx1 at ff), SDFHx1's set of runs took three to thirteen times as long at the default, and BUFx2 at ff gave no value at the default at all: two of its five runs stopped with "timestep too small" at the operating point, and three had not finished after 7 minutes and were stopped.

### Side states

A delay table holds the slowest side state that the arc allows. SDFHx1's CLK to QN arc is probed with SE low and SI at either level (D stored) and with SE high and D at either level (SI stored). For the ICG the states (ENA, SE) = (1, 0), (0, 1) and (1, 1) are simulated at the grid's four corners and its centre, and for each output edge the state that is slowest at the most of these points (then by the summed delay) is used for the whole grid. A tie, at a point or in both counts, goes to the state listed first (ENA = 1, SE = 0), so equal delays always give the same pick. In the `make models` run of commit 83a6ba5 the ICG's three states differed by at most 0.020 % in delay at these points, which is below the simulator's tolerance, so the choice among them changes no table entry measurably. SDFHx1's four states differed by up to 0.82 % (the falling QN edge at ss), so its choice does move the table. The state chosen for each arc and the spread are in reports/characterisation.md, written by `bin/ovenwire report` in that run.

### Pin capacitance

Pin capacitance is the charge drawn through the pin's source over a full swing, less the standing current, divided by the supply, for the rising and the falling edge. The pin is driven with the fastest slew of the cell's axis and the output carries the smallest load of its axis.

| pin | other pins during the run |
|---|---|
| CLK | ENA = 1, SE = 0, so GCLK switches |
| ENA | CLK = 0, SE = 0, so the latch is open |
| SE | CLK = 0, ENA = 0 |

A clock pin of a flop or latch is measured in every state that a clock net sees: each stored value (the data pin at that value, stored by a whole clock pulse ahead of the measured swing) and, on SDFHx1, SE high and low. The largest is written as rise_capacitance and fall_capacitance, with rise_capacitance_range and fall_capacitance_range giving the spread over the states, and reports/characterisation.md lists it. The data pins are measured with the clock at the level that lets them through (CLK low on the flops and on DLLx1, high on DHLx1), SE with SI high and D low, and SI with SE high.

The Liberty `capacitance` is the larger of the two edges. The measurement is checked against Q = C V on a 1.5 fF capacitor behind 2 kohm (tests/characterise.test, pincap-1), and again with the leading clock pulse (pincap-3).

### Axes

| cell | slew (ps) | load (fF) |
|---|---|---|
| ICGx1_ASAP7_75t_R | 5, 10, 20, 40, 80, 160, 320 | 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 |
| ICGx4_ASAP7_75t_R | 5, 10, 20, 40, 80, 160, 320 | 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16 |
| every load and logic cell | 5, 10, 20, 40, 80, 160, 320 | 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08 |

ICGx4 drives twice the load of ICGx1, so its load axis is shifted up by one doubling. The slew axis covers the net sample's input slews (15 and 120 ps), and the load axes cover the largest planned nets (ICGx1 up to 150 um, ICGx4 up to 300 um of M4, about 57 fF). A slew or load off a cell's axes is refused, and so is a characterisation row that lies between axis points.

No points were added to the kit's seven by seven grid. `make study` simulates the middle of every grid cell, in both axes at once, and compares it with bilinear interpolation of the written table. In the run of commit 2c553a6 (reports/grid.md, the two ICGs only) the largest error was 0.34 of the allowance of 5 % or 2 ps (ICGx4 rise delay at ff, at 240 ps input slew and 4.32 fF), and every table's worst lay at 240 ps input slew or below 9 fF. In the CI run of commit 3b53fa3 the signoff command's arcs check passed all 348 of its items, on and between grid points, for the nine cells at the three corners. The grid study has not been run on the seven newer cells.

### Agreement with the kit

The signoff command's median error of the delay and slew tables against the kit's own tables, in the CI run of commit 3b53fa3 with all nine cells, was 3.30 % at tt, 4.86 % at ss and 2.17 % at ff (SDFHx1 the furthest at each corner, at 4.1 %, 6.6 % and 2.7 %). The configuration holds it to 10 %, the bound for extracted netlists. With the two ICGs alone, in the CI run of commit 2c553a6, it was 2.44 %, 4.05 % and 1.57 %, and the median of each slew row of that run's comparison (build/signoff/ovenwire/models/reference.CORNER.csv) lay between 1.3 % and 4.7 %, so the difference is spread over the whole slew axis rather than at its ends.

## Thermal and delay model

The wire model is the method of "A multilevel nano-scale interconnection RLC delay model" (Sections 2 and 3), in plain Tcl under lib/ovenwire. It runs on the fixed net sample in tests/cases/nets.tcl at the three corners, and writes build/nets/CORNER/NET.profile.csv and NET.model.csv.

### Stack

Width and pitch come from the technology LEF, taking the pitch across the routing direction where a layer gives two (M2 gives 0.045 and 0.036 um and routes horizontally, so 0.036 um). Resistance, capacitance and via resistance per layer come from the platform's setRC.tcl. Thickness (twice the width), dielectric height (equal to the thickness), the layer lengths of the paper's list and the reference temperature of the layer RC (25 C) are declared in tech/asap7/stack.tcl. A net on M1 (a placeholder capacitance in setRC.tcl), M8 or M9 (no layer RC) is refused with that reason. All nine layers still carry current and heat.

### Thermal solution

The layers are solved bottom-up in one pass from the corner temperature, with every layer at the paper's limiting current density except the net's own, which carries the net's. The heat from the layers above follows Eqs. 1 to 5, with the via current equal to the line current, so the via self-heating is that current squared times the via resistance of setRC.tcl. The insulator conductivity is Andrews' form with the base-10 logarithm. When 1/L_D^2 is zero or negative the layer is refused as thermal runaway. The profile (Eq. 10) is evaluated in exponential form, since sinh overflows a double above L/L_D = 710.

Every profile file prints the Andrews conductivity and its logarithm base, L_D, the mean and maximum temperature, the share of the rise that the line's own Joule heat gives, and the factor (1 + beta T_below) that Eq. 9 leaves out of the Joule heat (1.43 at ss). A mean above 125 C is flagged as extrapolated. At 9.95e9 A/m2 a 300 um M4 net sits 0.12 K above the corner temperature, of which 0.036 K is its own rise. The stress nets at 1e11 A/m2 rise 0.83 K (300 um of M4) and 1.44 K (150 um of M7) above the layer below.

The thermal deck (decks/thermal.sp) is the electrical analogue of Eq. 9 for the net's layer. Node voltage is the rise above the layer below, and each node carries a shunt of the insulator conductance less the temperature-dependent Joule term (the J^2 rho beta part of 1/L_D^2), so that the deck solves exactly the paper's equation. Segments are L_D/4 within 5 L_D of each end and L_D elsewhere. `bin/ovenwire check --part thermal` holds every node to Eq. 10 within 1 % of the peak rise and the trapezoidal mean to Eq. 11 within 1 % of the mean rise.

### Delay

eta and lambda (Eqs. 20 and 21) take Boole's rule on the end sections [0, 3 L_D] and [L - 3 L_D, L] and the profile's middle temperature in closed form between them. A line shorter than 6 L_D is split into two halves, each by Boole's rule. Each net's integrals are also taken by composite Simpson over 2,000 panels, and `bin/ovenwire check --part quadrature` holds the two within 0.1 %. Holding the middle section at the peak temperature overstates the Elmore ratio, (eta + lambda) on the profile over the same at T_ref, a little, most on short lines. On 25 um of M4 at tt the ratio lies 6.8e-7 above the dense rule's, 0.15 % of its excess over 1, the largest share of any sample net. The check prints this figure for every net, and these come from its run in the CI run of commit 3b53fa3.

b1 and b2 (Eqs. 14 and 15) use the layer RC at its reference temperature, which is what the flow times with today. b1* and b2* (Eqs. 18 and 19) use the profile. Delay and slew at the kit header's thresholds come from the second-order response to the input ramp in closed form, with crossings found by 60 bisection steps. A net whose poles are not real falls back to the one-pole b1' response, and its model file says so. The paper's one-pole b1' and 2.30 b1' are written beside. The inductance terms are in the code and tested with the paper's Table 2 values, and the ASAP7 nets use l = 0.

The truncated second-order form runs late on long, resistive lines, so each model file also carries the third-order form. The 200 pi sections of the heated line (the same pieces that give the pi model), the load, Cp and Rs are walked from the load to the source with polynomials in s truncated at s^3, which gives V_source / V_far = 1 + b1 s + b2 s^2 + b3 s^3. b1 and b2 of the walk equal Eqs. 18 and 19 on the sample's profiles, which are symmetric. On a profile whose ends differ Eq. 19 is not exact, and tests/line3.test (walk-3) holds the walk's b2 to the exact double integral instead. The cubic has a complex pole pair on every sample net, so it is solved as one real pole and a damped pair, and the ramp response sums the conjugate residues. A net whose cubic fails the Hurwitz check (b1, b2 and b3 positive and b1 b2 > b3) fails, with no fallback to another form. The response can ring, so each crossing is bracketed by a forward scan of 200 samples a window before the bisection, and the first crossing is kept. The walk also gives the driver pin's numerator 1 + a1 s + a2 s^2 + a3 s^3. tests/line3.test (ngspice-1) drives 300 um of M4 through a 20 ps ramp behind 975 ohm and 1.2 fF and runs the same 200 sections in ngspice. In the CI run of commit 00571ea the third-order form was 0.042 % early in delay and 0.056 % narrow in slew at the far end, and the second-order form 2.46 % late and 1.63 % wide.

The ramp forms drive each net with the fitted ramp source of its driver at the net's input slew, with the ramp of its effective capacitance, and count from the driver's input. The model's published figures, the delay from the ICG input to the load pin, the load-pin slew and the pin-to-pin wire delay, come from the driver's current source (Driver fit below). The model file's driver-pin delay and slew (delay_pin_source, slew_pin_source) are the source's into the line's pi model, not the line's. No check holds them; the held wire delay is the load-pin delay less this pin delay. The pin delay misses the transistor's on the long ICGx4 nets: in the CI run of commit 3f7d706 (the report Sample nets against their ladders, delay less wire delay) the model puts x4_m2_300's pin at 27.92 ps at tt on the rise, against the ladder's 22.25 ps, and the pin delay misses by more than 5 % and 2 ps at some corner and edge of x4_m2_300, x4_m4_480, x4_m5_300, x4_m7_600 and stress_x4_m4_300. No report sets the pin slew beside the ladder's. The load is the CLK pin of the net's load cell in the corner's written library, build/lib/CORNER/ovenwire_CORNER.lib, with rise_capacitance on the rising edge and fall_capacitance on the falling one. Each model file names the library it read and gives both loads, and a net whose load cell the library lacks is refused. eta, lambda and the Elmore ratio take the rising edge's load, and the falling edge's moments scale lambda to its own load, which is exact because lambda is linear in C_L. `bin/ovenwire check --part gate` holds the model's delay from the ICG input to the load pin, its load-pin slew and its pin-to-pin wire delay to the hot ladder within 5 % or 2 ps on every sample net, corner and edge, in `make test`, and the report Sample nets against their ladders gives every figure beside the ramp forms'.

### Net derate

The model of each net is also computed with every section at T_ref (the same driver fit, load and effective-capacitance iteration on a flat profile), and each edge's net derate is

F = 1 + (D_hot - D_ref) / (D_ref - P_ref)

where D is the third-order delay from the driver's input to the load pin and P_ref the delay to the driver pin, both from the model, so D_ref - P_ref is the T_ref wire delay. OpenSTA's `-net_delay` derate scales the wire delay alone, while a hotter wire also shields its driver: the effective capacitance falls and the driver pin moves earlier. F therefore carries the whole change of the load-pin arrival on the wire delay. The first design took F as the Elmore ratio, which is the wire's own resistance ratio (1.29 at ss). In the CI run of commit 3b53fa3 the T_ref SPEF with that F gave load-pin arrivals in OpenSTA later than the hot SPEF's by up to 19.5 ps (x4_m4_480 at ss, 3.6 times the 1 % allowance), and missed on 46 of 62 net edges at ss and 26 at ff. The ladders show the same: in the CI run of commit 3f7d706 the hot ladder's driver pin arrived earlier than the T_ref ladder's on all 62 net edges at ss. F depends on the driver's fit, so it is written only where the net's model can be computed, and the parasitics stage stops otherwise. Each edge's F is also written in the net's model file, with the T_ref figures it came from. In the CI run of commit 00571ea the derated arrival came within 1 % or 0.5 ps of the hot SPEF's on all 186 net edges, the closest being x1_m4_150 at ff on the fall (0.52 ps off, 0.54 of its allowance), and the SDF alone gave the hot arrival within 0.001 ps on all of them. On x1_m4_150 at ss, whose resistance rises by 29 %, the derate is 1.157 on the rise and 1.120 on the fall. The same check also times each net's T_ref SPEF alone and holds the derated wire delay to that wire delay times the model's factor of the edge, within OpenSTA's single-precision arithmetic (the user guide gives the limit). In the CI run of commit c4af59e all 186 net edges passed it, the closest at 0.89 of its limit (x1_m4_60 at ss on the rise, 0.0000102 ps against 0.0000114 ps), because the limit is set by the printed digits and the factor's own rounding. reports/sta.md gives every net's figures.

### The paper's Table 3

reports/table3.md recomputes both columns of the paper's Table 3 for M8 of its 65 nm stack. The temperature-unaware column (Eqs. 14, 15 and 17 at the 105 C substrate) agrees within 0.1 ps on seven rows and gives 373.4 ps against the paper's 375.4 ps on row 5. The temperature-aware column, which needs a via resistivity that the paper does not give (copper vias as wide as their line are taken), lies 0.5 % to 1.5 % below the paper's. Neither column is a pass mark.

## Ladders

Every sample net is also simulated at transistor level (decks/ladder.sp): the ICG's netlist with its input ramp at the net's slew, the wire as 40 pi sections, and the load cell's netlist at the far end with its data pins low. Each net runs twice at every corner, hot (each section's resistor at the profile temperature of its middle) and with every section at T_ref, the 25 C of the layer RC. The deck states copper's coefficient itself (tc1 = 4.3e-3 per C from 0 C) and brings each section's resistance from 25 C to 0 C by the same coefficient, so no constant of the model's code enters the reference. A first clock pulse stores the load's 0, the transient starts from no charge on any node as in the clocked arc decks, and the far end must be low before the measured rise and settled within 2 % of its rail before each following edge. Delay is measured from the ICG input's 50 % point to the driver pin and to the load pin, and slew from 10 % to 90 % at both pins, at the thresholds of the kit header. The decks set abstol to 1e-10 A. reports/ladder.md runs the longest ICGx4 net and an SDFHx1 net at tt and ss against ngspice's default abstol, which moved no figure by more than 0.14 % and took 1.7 to 39 times as long, and against 100 sections, which moved none by more than 0.16 %.

`bin/ovenwire check --part ladder` holds each edge's net derate F to the ladders on every net and corner, as OpenSTA applies it: the T_ref ladder's wire delay from driver pin to load pin, times F, must lie within 5 % or 2 ps of the hot ladder's load-pin arrival less the T_ref ladder's driver-pin arrival, which is the wire delay that gives the hot arrival after the T_ref driver. This check runs in `make test`. In the CI run of commit 00571ea every one of the 186 net edges passed, the closest being x1_m3_100 at ss on the fall (0.67 ps off, 0.34 of its allowance). With the Elmore ratio as F the same check, held to the hot wire delay alone, had passed in the CI run of commit 3b53fa3 with a margin of 0.03 of the allowance on stress_x4_m4_300 at ss. The fault beta_1000 on signoff/ovenwire.toml sets the model's beta a thousand times too large, and this check on that net must fail.

## Driver fit

### Current source

A net's figures are timed with the ICG's current source. For each driver, corner, edge and grid slew, decks/csm.sp holds the output at one of 13 levels (0, 5, 10, 20 ... 90, 95 and 100 % of the supply) and records the current that the cell drives into it over time, from the clock's ramp to the end of a window in which the internal stages settle (`make csm`, build/csm/CORNER/CELL.csv, 400 times an edge). The clock passes in the state ENA high and SE low. The held output takes no charge, so the output node's own capacitance and the Miller charge of the output stage are missing from the currents. A pin capacitance Cp is therefore fitted beside them at each slew, by golden section on the worst error over the seven grid loads as a share of the specification's allowance. It grows with the input slew, since a slow input leaves the output stage's gate moving while the output swings: over the three corners of the CI run of commit 6ca13ac it runs from 0.31 to 0.48 fF on ICGx1 and from 1.29 to 3.24 fF on ICGx4.

The source is solved in time with 1000 trapezoidal steps, each with a Newton solve of the pin's charge balance, and the window is doubled at most six times until the far node is past its last threshold. The Cp fit solves with 500 steps. Against 8000 steps, on both drivers' current-source tables at three corners (made by the csm stage with the code of commit 6ca13ac), at the slews 5, 40 and 320 ps into every grid load with a 1 fF pin capacitance, a delay or slew moved by up to 0.12 of the allowance at 1000 steps and 0.32 at 500, both on ICGx4's 10 ps fall after a 320 ps input at ff into 1.44 fF. That error is inside every figure that the gate and the signoff command judge. A lumped load is Cp plus the load. A net is the pi model of its hot line at the pin, and the far end is the pin voltage through the line's own cubic, 1 / (1 + a1 s + a2 s^2 + a3 s^3), taken from the same 200-section walk as the third-order form and advanced exactly over each step, so one solve gives the pin and the far end together. A net's slew lies between grid slews, so it is solved at the two around it and the figures are interpolated. tests/drive.test holds the solve of a ramp behind a resistance, written as a current table, to the closed forms: the one-pole response into a lumped load within 1e-5, the exact pi at the pin within 0.1 %, and the third-order form of the whole line at the far end within 0.5 %.

In the CI run of commit 6ca13ac the fitted Cp missed the grid loads by at most 0.44 of the allowance (ICGx4's fall at 320 ps and ss), and `bin/ovenwire check --part gate` passed on all 186 sample net edges. The closest were x4_m4_60 at ff on the fall in delay (-2.06 %, 0.41 of its allowance), x4_m5_60 at ss on the fall in load-pin slew (-2.87 %, 0.57) and x4_m5_150 at ss on the rise in wire delay (+2.79 %, 0.56). reports/nets.md gives every net's figures.

The source was chosen by measurement on the sample ladders of that run:

| source and line form | delay within 5 % or 2 ps | load-pin slew | pin-to-pin wire delay |
|---|---|---|---|
| ramp, second-order form (the earlier model) | 161 of 186 | 95 | 110 |
| ramp, third-order form | 186 | 119 | 156 |
| current source, pi and the line's cubic | 186 | 186 | 186 |

The first and last rows are the counts of the report Sample nets against their ladders, and the middle row counts the third-order figures of the same model files against the same ladders. The ramp's slew and wire delay miss because its pin waveform is too slow where the wire shields the pin (Pi loads below). The current source follows the transistor into a pi load (Pi loads below), since it holds the cell's current at each output level and time.

`make study-nets` on the build of commit 6ca13ac drew 32 nets of its own (seed 20261220: ICGx1 and ICGx4 on M2 to M7 from 10 to 429 um, input slews from 6 to 267 ps, one net in eight above the paper's current density), which no fit or choice of this section saw. The current source was within 5 % or 2 ps on all 192 net edges of the three corners in delay, load-pin slew and wire delay. The largest errors lay on the shortest nets, inside the 2 ps floor: -6.12 % in slew and +6.38 % in wire delay on s18_x4_m6_18 (18 um of M6). The ramp with the second-order form met the bound at 183, 58 and 76 of the 192. reports/study-nets.md gives that run's figures.

`make drivers` (bin/ovenwire fit) writes each driver's view, build/drivers/CORNER/ovenwire_drivers_CORNER.lib, from the current source at every grid point, with the same header, pins, functions and pin capacitances as the characterised library, and build/fit/CORNER/source.csv with each Cp and its worst share. `signoff run signoff/drivers.toml` plays the view back against the transistor netlist on and between grid points and holds it to the kit's tables at the 10 % median for extracted netlists.

### Ramp source

The earlier source, a ramp that starts t0 after the input's 50 % point and lasts Delta = Delta0 + k C behind Rs with Cp at the pin, is still fitted for each driver, corner, edge and grid slew over the seven grid loads, by Levenberg-Marquardt on the relative errors with 200 iterations at most, and build/fit/CORNER/drivers.csv holds its parameters beside the paper's single Rs (the large-load slope of the delay over ln 2). The net derate and the earlier figures of each model file (the second-order, one-pole and third-order forms) come from it. Between grid slews each parameter is interpolated linearly in slew, and a slew off the axis is refused. reports/drivers.md gives each driver's fit and the signoff command's playback.

For a net, the ramp sees the wire as the O'Brien-Savarino pi model of its first three admittance moments, taken over 200 pi pieces of the heated line plus the load of the edge. The effective capacitance is the lumped load whose driver-pin delay, with the ramp of that same load, equals the pi model's, found by at most 30 iterations from the total capacitance. A net whose effective capacitance lies off its driver's load axis is refused, because the fit never saw such a load (ICGx1 on 3000 um of M4 gives about 100 fF against an axis that ends at 46.08 fF). tests/ceff.test holds the closed forms to a second ngspice simulation, within 1 % of the delay after the source's own 50 % point, of a source with ICGx4-like fitted parameters (975 ohm, 1.3 fF, a ramp of 7 ps plus 0.75 ps/fF) into the pi model of 300 um of M4 and into its lumped effective capacitance.

### Pi loads

A net loads its driver through the wire's resistance, which a lumped load does not show the fit. `make piload` therefore drives both ICGs at every corner into the pi models of uniform wires (C1 = C/6, R = 12 R_w/25 and C2 = 5 C/6, the O'Brien-Savarino model of a wire with no load) at the netlist's transistor level, with the arc decks' options and pool, one cell a deck (decks/piload.sp). The points are the total wire capacitance (4, 12, 24 and 44 fF for ICGx1, 8, 24, 48 and 88 fF for ICGx4), the wire's r/c (67, 125 and 250 ohm/fF, which spans M2 to M7) and the input slew (10, 40 and 160 ps, grid slews of the fit), 36 points a driver and corner, each giving both edges. Each run holds ENA high and SE low, the state that passes the clock, since the ICG's three states differ by at most 0.020 % in delay. Delay and slew are measured at the driver pin and at the far node (C2). The far node settles about five R C2 after the driver, so the window is longer by that much.

`make piload-report` drives the same pi loads with both sources: the fitted ramp, whose length follows the pi's effective capacitance as in the ramp forms of the model, solved exactly at both nodes, and the current source, solved in time with C2's node as the far node. Neither source was fitted on these loads. tests/piload.test holds the ramp's solution to ngspice on the same linear circuit within 0.1 % at both nodes, and tests/drive.test (pi-1) holds the time solve to it. reports/piload.md gives both sources' errors against the cell for each driver, corner and edge, and build/reports/piload/ the histograms. In the CI run of commit 3f7d706, over the 216 points and edges of each driver:

| driver | figure | ramp within 5 % or 2 ps | ramp worst | current source within | current source worst |
|---|---|---|---|---|---|
| ICGx1 | pin delay | 179 | -11.97 % | 216 | -0.74 % |
| ICGx1 | pin slew | 111 | +30.33 % | 216 | +0.86 % |
| ICGx1 | far delay | 215 | +5.10 % | 216 | -0.72 % |
| ICGx1 | far slew | 113 | +11.82 % | 216 | +0.93 % |
| ICGx4 | pin delay | 203 | -8.96 % | 216 | -3.14 % |
| ICGx4 | pin slew | 57 | +153.13 % | 215 | +5.70 % |
| ICGx4 | far delay | 216 | +3.85 % | 216 | -1.84 % |
| ICGx4 | far slew | 118 | +9.72 % | 216 | -2.93 % |

The ramp's pin slew is far too wide where the wire shields the pin, since the transistor drives the near capacitance at its full current early in the edge and a ramp behind one resistance cannot. The current source misses once, on ICGx4's pin slew at ss with a 160 ps input into 88 fF at 250 ohm/fF (+5.70 %), the slowest input into the largest and most resistive pi of the grid.

## Run times

`make timing` times the model of one net at one corner (x4_m4_300 at tt) as the delay stage computes its published figures, against an ngspice transient of the same net (ICGx4 netlist, 40 pi sections of M4 and the DLLx1 netlist, decks/ladder.sp). The model's time is the mean of 20 runs in one tclsh and has two parts. The first is the profile and the ramp source's forms hot and again at T_ref, with the third-order walk, the 2,000-panel check of eta and lambda and the effective capacitance. The second is the current-source solve of both edges into the hot line, which gives every published net figure. The fit files and the current tables are read once before the runs, as the delay stage reads them once a corner. Three runs of commit 671d1a8 on one core (`OVENWIRE_JOBS=1 taskset -c 5 make timing`), while other work ran on the other cores, gave these times.

| run | profile and ramp forms | source solve | model | ladder run | ladder over model |
|---|---|---|---|---|---|
| 1 | 0.319 s | 0.243 s | 0.561 s | 1.81 s | 3.2 |
| 2 | 0.339 s | 0.404 s | 0.743 s | 1.77 s | 2.4 |
| 3 | 0.248 s | 0.237 s | 0.485 s | 2.31 s | 4.8 |

The source solve takes 43 to 54 % of the model's time, so the model is 2.4 to 4.8 times faster than one ladder run, against 5.2 to 9.3 times for the first part alone. One run of commit 18a0875 on the same core just before, which timed the first part only, gave 0.279 s against 1.80 s for the ladder. In one run of commit e16655b on an idle core, before the third-order walk and the model's second run at T_ref were added, the model had taken 0.034 s against 1.07 s, a ratio of 31.

`make test` took 2590 s (43 minutes) on two cores (`taskset -c 0,1`) in a clean clone of commit c4af59e with an empty HOME, while other work ran on some of the machine's other cores. It was the first run in which every build file carried its record, and the signoff command rebuilt x4_m4_300's model and ladders at ss under the beta fault. `make test` took 1473 s (about 25 minutes for the whole .ci/run) on two cores (`taskset -c 0,1`) in a clean clone of commit 3f7d706 with an empty HOME, and 1517 s for commit 6ca13ac, whose fit stage took its corners one after another, while other work ran on the machine's other cores. To the run below it adds the current-source tables (546 ngspice runs), the fit of their pin capacitances, the pi-load runs (216), the net gate and OpenSTA's SDF round trip. In the same way the CI run of commit 00571ea, the pi loads and the third-order form, took 1124 s on cores 2 and 3, and that of commit 1331315, the net derate and the SDF, 1042 s on cores 0 and 1, the two running side by side for part of the time. `make test` took 1776 s (30 minutes for the whole .ci/run with its package installs) on two cores in a clean clone of commit 3b53fa3 on an otherwise idle machine. That run characterised the sample cells (both ICGs and DFFHQNx1) at the three corners, took the other six cells from models/, ran the unit tests, fitted the drivers, computed the 31 sample nets at three corners with their 93 thermal decks, ran 186 ladders (about 11 minutes of the run), mapped the gated-clock design, wrote and read every SPEF and derate file in OpenSTA, and ran `signoff run` on signoff/ovenwire.toml (four faults) and signoff/drivers.toml (one fault). The CI run of commit cc89946, whose ladders had a longer window and a finer step, took 1980 s with other work on the machine, of which its ladders took about 15 minutes. Shortening the window and raising the step's floor from 0.1 ps to 1 ps moved no ladder figure by more than 0.3 % on six of the slowest nets at ss, and the F check's margins by less than 0.01 of the allowance. Earlier landings took 333 s (commit 2c553a6, the ICGs alone), 359 s (commit f00752c, with the thermal model), 476 s (commit e16655b, with the driver fit) and 758 s (commit 1d33bce, under load).

Characterising every cell does not fit in CI. In a clean clone of commit 5dd36f6 on two cores, under the same load, the characterisation of the nine cells alone took about 28 minutes, so the Makefile's `SAMPLE` was introduced. `make models` at commit 83a6ba5 took 12 minutes on six cores (42 core-minutes). SDFHx1 is the slowest cell: its runs took 3.3 s on average at tt, 2.5 s at ss and 3.4 s at ff (115 runs a corner, at most 14 s), against 2.2 s for DFFHQNx1, 0.9 s for the latches, 0.9 to 1.3 s for the ICGs and 0.1 to 0.2 s for the logic cells, each on one thread (the ngspice logs of that run).
