# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the vref cells
# ----------------------------------------------------------------------------

SHELL  := bash
PYTHON ?= python3
CELLS  := vref_core vref_mirror
TOOLS  := magic netgen ngspice signoff

.PHONY: all cells test bench tools signoff clean

all: cells

# ----------------------------------------------------------------------------
# Cells: GDS, placement record, simulation and LVS netlists
# ----------------------------------------------------------------------------

cells:
	$(PYTHON) -m blocks.vref.cells $(CELLS) --gds build/gds --netlist build/netlist

# ----------------------------------------------------------------------------
# Tests and benchmark
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# Wall time of a clean build of the cells, three runs.
bench:
	@TIMEFORMAT='make cells: %R s wall'; for run in 1 2 3; do \
	  rm -rf build/gds build/netlist; time $(MAKE) -s cells >/dev/null; done

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || \
	  { echo "error: $$tool is not on PATH, and sign-off needs it" >&2; exit 1; }; done

signoff: tools cells
	signoff run signoff/vref.toml

clean:
	rm -rf build
