# Ovenwire

Ovenwire is a Tcl kit that gives clock timing a wire derate traced to physics. A long clock wire that carries a high current density heats itself, its copper resistance rises, and the gated clock arrives later than a sign-off at one temperature assumes. Ovenwire computes the temperature profile of a self-heated ASAP7 clock wire by the method of "A multilevel nano-scale interconnection RLC delay model", and writes what OpenSTA reads: temperature-scaled SPEF for each net and corner, a per-net wire derate, and a Liberty library of the clock-gating drivers and clock-pin loads, characterised in ngspice from the kit's own netlists. Each figure is to be checked against transistor-level ngspice runs. In this release the Liberty tables, the driver view, the derate and the model's net delays are, and signoff/pending names what is missing.

This release characterises nine cells at the tt, ss and ff corners and writes build/lib/CORNER/ovenwire_CORNER.lib: the two gating drivers (ICGx1_ASAP7_75t_R and ICGx4_ASAP7_75t_R), the four clock-pin loads (DFFHQNx1_ASAP7_75t_R, SDFHx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R and DHLx1_ASAP7_75t_R), and three logic cells (INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R and BUFx2_ASAP7_75t_R) so that Yosys can map a design with the library alone. It models each driver as a current source, the current that the cell drives into its held output over time from ngspice, with a fitted pin capacitance, and writes that source as its own Liberty view, build/drivers/CORNER/ovenwire_drivers_CORNER.lib. That view holds only the two ICGs, so Yosys reads it in the signoff command's liberty check but maps no design with it. The kit also computes the paper's thermal profile and delay model for a fixed sample of clock nets, each ending on its load cell's measured clock-pin capacitance, checks the profile against an ngspice thermal deck, and recomputes the paper's Table 3. For every sample net and corner it writes a hot SPEF, a SPEF at the layer RC's 25 C with a derate file for each corner, and an SDF of OpenSTA's hot timing, and it runs each net as a transistor ladder, hot and at 25 C, to check the derate.

## Fresh machine

| command | what it does |
|---|---|
| `make` | runs the main job: netlists, ngspice characterisation and the Liberty library at the three corners, the drivers' current sources and their view, then the thermal profile and delay model of every sample net, with reports in build/reports/ |
| `make test` | passes the tests: the unit tests, the same flow, the sample ladders, the model's own checks (quadrature, thermal decks, the derate against the ladders, and the gate of the model's net figures against the ladders), the Yosys mapping and OpenSTA link of a small gated-clock design with each corner's library, the SPEF, derate and SDF files read in OpenSTA with the derated and SDF arrivals held to the hot SPEF's and each derated wire delay to the T_ref SPEF's times its factor, both ICGs into the pi loads of uniform wires at transistor level with both sources' errors on them, the pending list, `signoff run` on signoff/ovenwire.toml and signoff/drivers.toml, and the reports with their histograms |

.ci/run installs the Debian packages that these use and then calls `make test`. To stay within CI's time, `make test` characterises a sample of the cells again (the Makefile's `SAMPLE`: both ICGs and DFFHQNx1_ASAP7_75t_R, at every corner) and takes the other cells of each library from models/CORNER/ovenwire_CORNER.lib, the committed output of `make models`, which characterises every cell. The signoff command's rebuilt check holds the committed libraries to the cells just rebuilt, and its arcs check simulates every table of the library again.

| command | what it does |
|---|---|
| `make models` | characterises every cell at the three corners and writes the committed libraries in models/; run it and commit them after a change to the characterisation |

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest (Debian tcl) | the kit itself and its tests |
| ngspice 45 with OSDI | every simulation, with the kit's bsimcmg.osdi |
| OpenSTA (`sta`) and Yosys | reading and mapping the written libraries |
| `signoff` | the project's sign-off command, installed on the machine |
| GNU make, patch, gnuplot | the flow, the deliberate-bug patches and the histograms |

The kit is ASAP7 as installed: $PDK_ROOT/asap7 (cell netlists and BSIM-CMG model cards) and the OpenROAD flow's asap7 platform in $FLOW_HOME (LEF, setRC.tcl and the Liberty headers). Every package that the specification names is served on this machine, so none is replaced.

## Sign-off

The `signoff` command judges the written libraries. It reads them in OpenSTA and Yosys, simulates their delays and slews again in ngspice on and between grid points, and holds them to the kit's tables. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not yet met and every part of the specification not built yet. signoff/ovenwire.limits.toml and signoff/drivers.limits.toml are locked copies and must not be edited.

See doc/guide.md for how to run the stages, doc/method.md for the characterisation method and its figures, and doc/design_review.rst for the review findings.
