# Ovenwire

CORNERS ?= tt ss ff
CELLS ?= ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R
OVENWIRE := tclsh bin/ovenwire
corner_args := $(foreach corner,$(CORNERS),--corner $(corner))
cell_args := $(foreach cell,$(CELLS),--cell $(cell))

.PHONY: all netlist characterise lib models study unit signoff pending test clean

all: lib

netlist:
	$(OVENWIRE) netlist $(cell_args)

characterise: netlist
	$(OVENWIRE) characterise $(corner_args) $(cell_args)

lib: characterise
	$(OVENWIRE) liberty $(corner_args)
	$(OVENWIRE) report

# The whole library; in this release it holds the same cells as the sample
models: lib

# Every grid cell's middle against interpolation; not part of the tests
study: lib
	$(OVENWIRE) study $(corner_args) $(cell_args)

unit:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending (figures and parts not met yet):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

signoff:
	signoff run signoff/ovenwire.toml

test: unit lib pending signoff

clean:
	rm -rf build
