# Ovenwire

# LIBRARY holds every cell of the written libraries, and a cell left out has its row in signoff/pending.
# CELLS is what is characterised now; the libraries take every other cell of LIBRARY from the
# committed output of make models in models/. The tests characterise the SAMPLE only, to stay in
# CI's time, and signoff's rebuilt check holds the committed libraries to it.
CORNERS ?= tt ss ff
LIBRARY := ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R \
	INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R BUFx2_ASAP7_75t_R
SAMPLE := ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R
CELLS ?= $(LIBRARY)
OVENWIRE := tclsh bin/ovenwire
corner_args = $(foreach corner,$(CORNERS),--corner $(corner))
cell_args = $(foreach cell,$(CELLS),--cell $(cell))
fresh_args = $(foreach cell,$(CELLS),--fresh $(cell))
library_args = $(foreach cell,$(LIBRARY),--cell $(cell))

.PHONY: all netlist characterise lib models nets ladder parasitics sta sta-report nets-report study-nets check drivers drivers-report csm piload piload-report study abstol ladder-study timing map unit signoff pending test clean

all: lib nets drivers

netlist:
	$(OVENWIRE) netlist $(library_args)

characterise: netlist
	$(OVENWIRE) characterise $(corner_args) $(cell_args)

lib: characterise
	$(OVENWIRE) liberty $(corner_args) $(library_args) $(fresh_args)
	$(OVENWIRE) report

# Every cell characterised, and the libraries committed as models/CORNER/ovenwire_CORNER.lib
models: lib
	$(OVENWIRE) models $(corner_args)

# Thermal profile and delay model of every sample net, and the paper's Table 3
nets: drivers
	$(OVENWIRE) stack
	$(OVENWIRE) thermal $(corner_args)
	$(OVENWIRE) delay $(corner_args)
	$(OVENWIRE) table3

# Each ICG's output current with the output held at each level, over time, at every grid slew
csm: netlist
	$(OVENWIRE) csm $(corner_args)

# Fitted ramp source of each driver, the pin capacitance of its current source, and the Liberty
# view of that current source
drivers: lib csm
	$(OVENWIRE) fit $(corner_args) $(library_args)

# Both ICGs into the pi loads of uniform wires, at transistor level
piload: netlist
	$(OVENWIRE) piload $(corner_args)

# The fitted ramp and the current source against the cell on the pi loads, with histograms; a report, not a gate
piload-report: piload drivers
	$(OVENWIRE) piload-report $(corner_args)

# Error histograms of the fit, after the signoff command has played the view back
drivers-report:
	$(OVENWIRE) drivers-report $(corner_args)

# Every sample net as a transistor ladder, hot and at T_ref
ladder: nets
	$(OVENWIRE) ladder $(corner_args)

# SPEF of every sample net hot and at T_ref, its netlist, and each corner's derate file for OpenSTA
parasitics: nets
	$(OVENWIRE) parasitics $(corner_args)

# OpenSTA's view of every sample net: the hot SPEF alone, the T_ref SPEF with the derate, and the
# SDF of the hot view alone; both of the others must give the hot view's load-pin arrivals
sta: parasitics
	$(OVENWIRE) sta $(corner_args)
	$(OVENWIRE) check --part sta $(corner_args)

# OpenSTA's wire delays and load slews against the model and the hot ladder, after make sta and make ladder; a report, not a gate
sta-report:
	$(OVENWIRE) sta-report $(corner_args)

# The model of every sample net against its hot ladder, with histograms; a report, not a gate
nets-report:
	$(OVENWIRE) nets-report $(corner_args)

# A fixed-seed draw of nets through thermal, delay, ladder and nets-report in build/study; not part of the tests
study-nets: drivers
	$(OVENWIRE) study-nets $(corner_args)

# The project's own checks of the model: quadrature, thermal decks, the derate against the
# ladders, and the gate of the model's net figures against the hot ladders
check: ladder
	$(OVENWIRE) check $(corner_args)

# Every grid cell's middle against interpolation; not part of the tests
study: lib
	$(OVENWIRE) study $(corner_args) $(cell_args)

# Each arc's probe points at the decks' abstol and at ngspice's default; not part of the tests
abstol: lib
	$(OVENWIRE) abstol $(corner_args) $(cell_args)

# The longest ICGx4 net with 100 sections and an SDFHx1 net at ngspice's default abstol; not part of the tests
ladder-study: nets
	$(OVENWIRE) ladder-study --corner tt --corner ss --net x4_m4_480 --net x4_m7_600

# Model time against one ladder run of the same net
timing:
	$(OVENWIRE) netlist --cell ICGx4_ASAP7_75t_R --cell DLLx1_ASAP7_75t_R
	$(OVENWIRE) timing --net x4_m4_300 --corner tt

# Each corner's library mapped by Yosys and linked by OpenSTA on a small gated-clock design
# Yosys maps a small gated-clock design with each corner's library alone, and OpenSTA links it
map: lib
	$(OVENWIRE) map $(corner_args)

unit:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending (figures and parts not met yet):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

signoff:
	signoff run signoff/ovenwire.toml
	signoff run signoff/drivers.toml

test: CELLS = $(SAMPLE)
test: unit lib check drivers map nets-report sta sta-report piload-report pending signoff drivers-report

clean:
	rm -rf build
