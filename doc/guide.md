# User guide

Ovenwire runs as a chain of stages. Each stage reads files and writes files under build/, so you can rerun any stage alone. You call them through `bin/ovenwire STAGE`, or through the Makefile, which takes `CORNERS` and `CELLS` to narrow a run (for example `make lib CORNERS=tt CELLS=ICGx4_ASAP7_75t_R`).

## Stages

| stage | reads | writes |
|---|---|---|
| netlist | $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp | build/netlist/CELL.sp |
| characterise | cell netlist, model card, kit Liberty header, tech/asap7/cells.tcl | build/char/CORNER/CELL.csv, or CELL.failed |
| liberty | characterisation, kit Liberty header, cell LEF, models/CORNER/ovenwire_CORNER.lib for the cells not characterised in the run | build/lib/CORNER/ovenwire_CORNER.lib |
| models | build/lib/CORNER/ovenwire_CORNER.lib of every cell | models/CORNER/ovenwire_CORNER.lib |
| report | characterisation | build/reports/characterisation.md |
| stack | technology LEF, setRC.tcl, tech/asap7/stack.tcl | build/stack/asap7.csv |
| thermal | stack, corner temperature, net sample | build/nets/CORNER/NET.profile.csv |
| delay | stack, profile, kit Liberty header, net sample, driver fit, the current sources, the written library | build/nets/CORNER/NET.model.csv |
| check | the same, and ngspice thermal decks | PASS or FAIL lines, build/nets/CORNER/thermal/ |
| table3 | the paper's tables | build/reports/table3.md |
| csm | driver netlist, model card, kit Liberty header | build/csm/CORNER/CELL.csv: each ICG's output current with the output held at each level, over time, at every grid slew |
| fit | characterisation, kit Liberty header, the csm tables | build/fit/CORNER/drivers.csv and drivers_residuals.csv (the ramp source), source.csv (the current source's pin capacitances), build/drivers/CORNER/ovenwire_drivers_CORNER.lib (the current source's view) |
| drivers-report | the fit, and the signoff command's report on the fitted view, which must name each corner's view with the sha256 of the view as it stands and give each arcs item once, at a corner of the kit, for a table or cell of that view, with the item on a grid point and the one between grid points of every delay and transition table | build/reports/drivers.md and a histogram for each driver and corner |
| piload | driver netlist, model card, kit Liberty header | build/piload/CORNER/CELL.csv: each ICG into the pi loads of uniform wires, delay and slew at the pin and at the far node |
| piload-report | the pi-load tables and the driver fit | build/reports/piload.md and a histogram of the fitted source's errors for each driver and corner |
| ladder | net sample, stack, cell netlists, kit Liberty header | build/ladder/CORNER/ladder.csv, hot and at T_ref, with its corner, its nets and a checksum of each file that it was made from |
| nets-report | the model files and the ladders | build/reports/nets.md and a histogram of the model's errors for each driver and corner |
| map | the written library, tests/cases/gated_counter.v | build/map/CORNER/ (Yosys script and log, mapped netlist, OpenSTA link log, summary.csv) |
| parasitics | net sample, stack, profile, the written library, driver fit, kit Liberty header | build/spef/CORNER/NET.spef (hot) and NET.tref.spef (at T_ref), build/sta/CORNER/NET.v, build/derate/CORNER.tcl, each SPEF and derate file sealed with its record |
| sta | the written library and the files of the parasitics stage | build/sta/CORNER/nets.tcl, sta.log and sta.csv: OpenSTA's wire delay, load slew and arrival of each net, hot, with the derate, from the SDF and at T_ref; build/sdf/CORNER/NET.sdf, written by OpenSTA from the hot SPEF |
| sta-report | sta.csv, the model files and the ladders | build/reports/sta.md |

The netlist stage copies each cell's subcircuit and the PM_ parasitic subcircuits that it calls, renames the devices from M to N and drops W, because BSIM-CMG in ngspice takes neither. A cell that the kit lacks stops the stage with its name.

The characterise stage reads the thresholds, units and operating condition of each corner from the kit's SEQ RVT Liberty header, so the decks, the measurements and the written library use the same numbers. It writes one deck per point from decks/arc.sp (combinational arcs), decks/clocked.sp (arcs timed from a clock edge) and decks/pincap.sp, and runs them in a local pool.

## Running ngspice

The pool runs one ngspice per core (set `OVENWIRE_JOBS` to use fewer), each in its own worker folder under build/char/CORNER/CELL/pool/ with a .spiceinit that loads bsimcmg.osdi and sets one thread. Every deck and its log stay in build/char/CORNER/CELL/ for inspection. A job list is plain decks, so the same decks can run on a farm.

No run is limited by time. A run whose output had not settled before the next edge is run again with twice the window, at most twice. The fit stage, which runs in Tcl alone, fits its corners side by side in as many processes as the pool would run ngspice.

## Committed libraries

`make models` characterises every cell of the Makefile's `LIBRARY` at the three corners and copies each corner's library to models/CORNER/ovenwire_CORNER.lib, whose first line says that it is that command's output and names the commit that wrote it. The liberty stage takes every cell that was not characterised in the same run (`--fresh` names those that were) from that committed library, and refuses a committed library written with another kit header. `make test` characterises only the `SAMPLE` cells, so after any change to the decks, the cells or the kit you run `make models` and commit models/, or the signoff command's rebuilt check fails.

## When a point fails

A run that ngspice cannot finish, or whose measurement is missing, garbled, not a finite number or not settled, gives no value. The cell then gets build/char/CORNER/CELL.failed, which names every failing point and its reason, its table is not written, and the characterise stage exits non-zero after it has tried the other cells. The liberty and fit stages write a library of every cell in the Makefile's `LIBRARY` list, and stop, naming the cell, when one that was characterised in the run has no whole characterisation, or one taken from the committed library is not in it. A cell is left out of a library only by taking it out of that list, with its row in signoff/pending.

## Refused inputs

Every stage checks what it reads and stops with a message that names the file and line, or the net and corner, and exits non-zero. It refuses a row that is garbled, given twice, not a finite number, or off the cell's axes, and a characterisation that is cut short. Each stage removes its own old outputs before it starts and writes every file under a temporary name that is renamed when the file is whole, so a failed stage leaves nothing behind that a later stage could take as current.

The files that the later stages read carry a record of what they were made from, and their readers hold it to the build and kit as they are now. The record gives the file's corner, the checksum of each input under a key, and a last line with the checksum of the file itself, so a file edited after it was written is refused as well.

| file | records |
|---|---|
| build/csm/CORNER/CELL.csv | its supply (held to the corner's header), the deck template, model card, BSIM-CMG library, header and the driver's netlist |
| build/fit/CORNER/drivers.csv, drivers_residuals.csv, source.csv | the header and each driver's characterisation, and for source.csv each driver's csm table |
| build/nets/CORNER/NET.model.csv | the net's driver, load, layer, length, slew and density, the header, both fit files, the driver's csm table and the written library |
| build/ladder/CORNER/ladder.csv | each net's fields, the deck template, model card, BSIM-CMG library, header, LEF, layer RC, declared stack, the model's constants (lib/ovenwire/constants.tcl), the profile code (lib/ovenwire/thermal.tcl), the cell netlists, and the checksum of each net's hot and T_ref deck as the code writes it now |

A key is a name (such as `header`) for a kit or project file and a path under the build (such as `char/tt/ICGx1_ASAP7_75t_R.csv`) for a build file, so a copied or moved build reads its own files and never those of the build it was copied from. A reader refuses a file of another corner by that corner, and one whose corner line was changed by its model card and header, which are another corner's. It refuses a changed or missing input by its key and path, and a net whose fields differ from the sample's by the net. Because a ladder file records the deck of every net, any change of the constants, the profile, the thresholds or the code that writes the decks makes the ladders stale, and you run `make ladder` again. The netlist stage leaves a cell netlist whose text is unchanged as it is, and the pi-load tables, whose readers still compare file times, therefore stay current when it runs again.

## Nets

A net is one driver, one straight wire on one layer and one load cell, listed in tests/cases/nets.tcl with its length, input slew and current density. The load cell must be one of the project's load cells, and the delay stage and the quadrature check take its CLK pin capacitance from the corner's written library, so that library must hold every load cell of the nets you run. Use `--net NAME` to run one net, and `make check` to run the model's own checks. `bin/ovenwire check` prints one PASS or FAIL line per net, part and corner and exits non-zero when any fails or cannot run. `make timing` times the model against one ngspice ladder run of the same net.

`make ladder` runs every sample net as a transistor ladder, hot and at T_ref. `bin/ovenwire check --part ladder` holds each edge's derate to them, and `bin/ovenwire check --part gate` holds the model's delay, load-pin slew and wire delay to the hot ladder within 5 % or 2 ps; both run in `make check`. `make nets-report` writes the model's figures against the hot ladders. `make study-nets` draws 32 nets of its own with a fixed seed, runs them through the same stages under build/study, and reports them. It is not part of the tests.

## Loading the SPEF and the derate in OpenSTA

The parasitics stage writes two SPEF files for each net and corner and one derate file for each corner. You load one of two pairings, never both:

| sequence | files, in this order | use |
|---|---|---|
| hot | build/spef/CORNER/NET.spef alone | the wire with each section at its own temperature |
| derated | every NET.tref.spef of build/spef/CORNER, then `source build/derate/CORNER.tcl`, then `check_wire_derate_CORNER` after the last `read_spef` of the session | the wire at the 25 C of the flow's layer RC, with each net's wire delay scaled by its derate for the edge |

Read every SPEF before you source the derate file. The file checks the parasitics that OpenSTA holds when it is sourced, and it defines `check_wire_derate_CORNER` (for example `check_wire_derate_ss`), which runs the same check again. Call it after the last `read_spef`, and before you report, whenever your script reads a SPEF after sourcing the file. A SPEF read later replaces the parasitics that the file was checked against and keeps its factors: on the build of the CI run of commit c4af59e, reading x4_m4_300's hot SPEF after the ss derate file moves its load-pin arrival to 317.58 ps, against 275.87 ps derated and 276.80 ps from the hot SPEF alone, and the check then stops with the error below.

NET.spef already holds the hot resistances, so sourcing the derate file on top of it counts the heating twice. OpenSTA reads no SPEF header or comment back, so the derate file tells the SPEFs apart by their resistance. For each listed net it holds the Elmore delays of NET.tref.spef and of NET.spef from the driver pin to the load pin, with the Liberty's CLK capacitance of the load for each edge. The check runs OpenSTA's delay calculation and compares OpenSTA's Elmore delay of the reduced net (`sta::find_elmore`, at max) with both. Within 1e-5 of the T_ref figure the net passes. Within 1e-5 of the hot figure the check stops with a Tcl error that names the net and edge and says that the hot SPEF counts the heating twice. Otherwise it stops, prints all three figures and says that the SPEF or the corner is not the one the file was written for (on the same build, a T_ref SPEF of x4_m4_300 at tt with its `*RES` entry 35 set to 0 gives 174.72 ps in OpenSTA, against 175.98 ps for the T_ref SPEF and 176.07 ps for the hot one). OpenSTA sums the Elmore delay in single precision, within 1.1e-7 of the file's figure on every sample net and corner, while the hot SPEF of every sample net lies 2.2e-4 or more away at tt, where the heating is least. Note that the hot wire is the faster one at ff (0 C, below T_ref), so a hot SPEF may lie on either side of the T_ref one. The check needs a delay calculator that keeps the reduced pi and Elmore model of each net, such as OpenSTA's default. Where OpenSTA gives no Elmore delay (no SPEF read yet, or a calculator such as dmp_ceff_two_pole), the check stops with an error that says so.

Each net has a derate for the rising and one for the falling edge at the load pin, and each is given as a `-late` and an `-early` line with the same factor, so that a launch and a capture clock on equal wires keep their skew at zero. A derate is not the ratio of the wire's resistance hot and at T_ref. It is the model's change of the load-pin arrival from T_ref to hot, divided by the model's T_ref wire delay, so that OpenSTA's derated wire delay carries the whole change. That change is smaller than the wire's own, because the more resistive wire shields its driver, whose pin then moves faster. doc/method.md gives the figures. The derate depends on the driver's fit as well as the profile, so a net whose model cannot be computed stops the parasitics stage, and no file of that corner is written.

The check runs before the file sets any factor, and it stops with a Tcl error on:

- a mode that serves more than one scene,
- a net driven by an ICG of the loaded design that the file has no line for, since OpenSTA would time it at 1.0,
- a listed net that drives more than one load pin,
- a listed net that another cell drives or loads than the ones its factors were made for, naming the net and both cells,
- a driver or load whose library has another voltage or temperature than the file's corner (its default operating conditions), naming the library, so that the ss file sourced at tt is named as another corner's,
- a listed net whose Elmore delay is not its T_ref SPEF's, as above.

OpenSTA derates delays and never slews, so the load-pin slew of the derated sequence is the T_ref wire's. The derated sequence therefore gives the clock arrival at the load pin, and nothing past it: the load's clock-to-output delay and its setup and hold checks depend on that slew, so time them with the hot sequence. Keep these rules when you load the derate file in a flow of your own:

- A derate in OpenSTA belongs to the mode, not the corner. Give each corner its own mode (`set_mode`) before you source its derate file.
- A line of the file replaces any design-wide `-net_delay` derate on its net, so a flow's on-chip-variation margin for clock nets must be multiplied into the factors. Edit a copy, because the sta stage refuses an edited file.
- Each factor holds for a net with one load.
- Write an SDF from the hot sequence only. `write_sdf` leaves derates out, so an SDF written from the derated sequence holds the T_ref delays.

Each SPEF and each derate file carries a record in its comments, closed by a checksum line over the text above it (`// checksum:` after `*END` in a SPEF, `# checksum:` at the end of a derate file). A SPEF records its corner, the net's driver, load, layer, length, input slew and current density, its wire (`hot` or `reference`), and the checksums of the header, LEF, layer RC, declared stack, the model's constants and the profile code. A derate file records its corner, the corner's voltage and temperature, the same fields of each net, and the checksums of those files, the written library and the drivers' fit. The SPEF's `*DATE` line changes on every run, so its checksum does too.

sta/nets.tcl runs both sequences for every sample net in the sta stage of `make test`, each on a fresh `read_verilog` and `link_design`, calls the derate file's check in the derated sequence before it reports, and then writes the hot sequence's delays as build/sdf/CORNER/NET.sdf with OpenSTA's `write_sdf` and reads that SDF back alone. Last, it times NET.tref.spef alone. Before OpenSTA runs, the stage refuses, naming the file and line:

- a SPEF `*RES` or `*CAP` entry whose value is not a positive finite number, naming the entry's number and nodes, or an entry of another form,
- a SPEF or derate file whose checksum line is missing or no longer matches its text, or whose record gives another corner, net fields other than the sample's, or an input that has changed since,
- a SPEF whose recorded wire is not the one its name gives (NET.spef hot, NET.tref.spef reference),
- a derate file that sets one net's factor twice for one analysis and edge, naming the net and both lines (OpenSTA would keep the last without a message), or a `set_timing_derate` line of another form than the stage writes,
- a netlist whose gate or load is not the sample net's cell.

It also refuses a log whose `report_dcalc` cell or path rows name another cell, or whose view of a SPEF has no whole `report_parasitic_annotation` section. `bin/ovenwire check --part sta` then holds the derated load-pin arrival to the hot one within 1 % or 0.5 ps, and the SDF's arrival and wire delay to the hot ones within 0.001 ps, on every net, corner and edge. It also holds each derated wire delay to the T_ref SPEF's wire delay times the model's factor for the edge, which the check computes again from the model rather than reading it from the derate file. OpenSTA keeps arrivals in single precision, so the script gives the clock's fall edge a source latency of minus half the period, and both edges reach the input port at 0 ps, where the arrivals of the sample lie below 0.54 ns. The path reports print 6 decimals. The limit is OpenSTA's own arithmetic: half a step of single precision at each load-pin arrival and half the sixth printed decimal on each wire delay, the T_ref one scaled by the factor, and 2^-22 of the derated wire delay for the single-precision factor and product. In the CI run of commit c4af59e the limit lay between 3.0e-6 and 1.6e-4 ps, at most 7.0e-6 of the wire delay at tt and ff and 1.15e-5 at ss (x1_m7_25 on the rise, whose 0.84 ps wire arrives at 64.6 ps), so a derate file without its `-late` lines or with the rise and fall factors swapped fails at every corner, even on the 25 um nets at tt, whose rise and fall factors differ by 4e-5 to 8e-5.

OpenSTA's `report_dcalc` reports the driver arc, with the pi model of the net and the effective capacitance that it drove, and passes over the wire arc by design (its report_edge_dcalc skips every edge whose role is wire). The wire's delay and load-pin slew come from `report_checks`, and `report_edges -from gate/GCLK -to load/CLK` gives the wire's own delay before any derate when you want it alone.

## Mapping

`make map` maps tests/cases/gated_counter.v (an ICGx1_ASAP7_75t_R gating a four-bit counter with an enable, and a latch) with Yosys, using each corner's written library and nothing else, then links the mapped netlist in OpenSTA. It fails on any warning of either tool beyond the latch that the design infers on purpose, on any cell left unmapped or not in the library, and on a log it cannot read.

## Checking a library

Run `make signoff`, or `signoff run signoff/ovenwire.toml` and `signoff run signoff/drivers.toml` from the project root. Their reports are build/signoff/ovenwire/report.json and build/signoff/drivers/report.json. The configuration tightens the median bound against the kit's tables to 10 %, the bound for extracted netlists, since the kit's .sp netlists carry extracted parasitics.
