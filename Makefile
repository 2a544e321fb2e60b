# Ovenwire

# LIBRARY holds every cell of the written libraries, and a cell left out has its row in signoff/pending.
# CELLS narrows only what is characterised again.
CORNERS ?= tt ss ff
LIBRARY := ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R \
	INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R BUFx2_ASAP7_75t_R
CELLS ?= $(LIBRARY)
OVENWIRE := tclsh bin/ovenwire
corner_args := $(foreach corner,$(CORNERS),--corner $(corner))
cell_args := $(foreach cell,$(CELLS),--cell $(cell))
library_args := $(foreach cell,$(LIBRARY),--cell $(cell))

.PHONY: all netlist characterise lib models nets check drivers drivers-report study abstol timing map unit signoff pending test clean

all: lib nets drivers

netlist:
	$(OVENWIRE) netlist $(cell_args)

characterise: netlist
	$(OVENWIRE) characterise $(corner_args) $(cell_args)

lib: characterise
	$(OVENWIRE) liberty $(corner_args) $(library_args)
	$(OVENWIRE) report

# The whole library; CI rebuilds it whole
models: lib

# Thermal profile and delay model of every sample net, and the paper's Table 3
nets: drivers
	$(OVENWIRE) stack
	$(OVENWIRE) thermal $(corner_args)
	$(OVENWIRE) delay $(corner_args)
	$(OVENWIRE) table3

# Fitted ramp source of each driver and its own Liberty view
drivers: lib
	$(OVENWIRE) fit $(corner_args) $(library_args)

# Error histograms of the fit, after the signoff command has played the view back
drivers-report:
	$(OVENWIRE) drivers-report $(corner_args)

# The project's own checks of the model: quadrature and thermal decks
check: nets
	$(OVENWIRE) check $(corner_args)

# Every grid cell's middle against interpolation; not part of the tests
study: lib
	$(OVENWIRE) study $(corner_args) $(cell_args)

# Each arc's probe points at the decks' abstol and at ngspice's default; not part of the tests
abstol: lib
	$(OVENWIRE) abstol $(corner_args) $(cell_args)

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

test: unit lib check drivers map pending signoff drivers-report

clean:
	rm -rf build
