# ----------------------------------------------------------------------------
# Makefile: build, test and sign off the vref and array cells
# ----------------------------------------------------------------------------

SHELL  := bash
CELLS  := vref_core vref_mirror vref_res vref_cc vref
TOOLS  := magic netgen ngspice signoff
VENV   := build/venv

.PHONY: all sizes cells area test bench tools signoff check-resistors \
        crossings falsestate headroom stepcheck clean

all: sizes cells

# ----------------------------------------------------------------------------
# Python: without PYTHON, a virtual environment in build/venv with the package
# and its test extras, made once and again when pyproject.toml changes
# ----------------------------------------------------------------------------

ifeq ($(origin PYTHON),undefined)
PYTHON := $(VENV)/bin/python
SETUP  := $(VENV)/installed
endif

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Kit facts and sizing: build/vref/sizes.json, compared with the committed copy
# ----------------------------------------------------------------------------

sizes: $(SETUP)
	$(PYTHON) -m daptile.characterize --out build/vref/kit_facts.json
	$(PYTHON) -m blocks.vref.sizing --facts build/vref/kit_facts.json --out build/vref/sizes.json

# ----------------------------------------------------------------------------
# Cells: GDS, placement record, simulation and LVS netlists, from the
# committed sizes
# ----------------------------------------------------------------------------

cells: $(SETUP)
	$(PYTHON) -m blocks.vref.cells $(CELLS) --gds build/gds --netlist build/netlist
	$(PYTHON) -m blocks.arrays.cells --gds build/gds --netlist build/netlist

# The floorplan's cells, rows and bounding box, from the committed sizes
area: $(SETUP)
	$(PYTHON) -m blocks.vref.floorplan

# ----------------------------------------------------------------------------
# Tests and benchmark
# ----------------------------------------------------------------------------

test: $(SETUP)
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
	signoff run signoff/arrays.toml

# ----------------------------------------------------------------------------
# Resistor segments: the segments and body length of each resistor of
# vref_res in Magic's extraction against the circuit. An old extraction is
# removed first, so a layout that signoff extract refuses leaves the check
# without input, and the check fails.
# ----------------------------------------------------------------------------

check-resistors: tools cells
	rm -f build/extracted/vref_res.spice
	-signoff extract signoff/vref.toml vref_res
	$(PYTHON) -m daptile.checks.resistor_segments blocks.vref.cells:res_circuit \
	  build/extracted/vref_res.spice

# ----------------------------------------------------------------------------
# Crossings: the startup bench at the corners that cross transistors with the
# passives, outside CI; the result is recorded in the crossings report
# ----------------------------------------------------------------------------

CROSSINGS := ss_cold ff_hot ss_cold_rc_high ss_cold_rc_low ff_hot_rc_high \
             ff_hot_rc_low

crossings: tools cells
	@mkdir -p build/crossings
	@set -o pipefail; { status=0; for corner in $(CROSSINGS); do \
	  for supply in 1.62 1.98; do \
	    echo "---- $$corner at $$supply V"; \
	    signoff sim benches/vref/crossings.toml startup --corner $$corner \
	      --schematic --samples 0 --at vdd=$$supply || status=1; \
	  done; done; exit $$status; } 2>&1 | tee build/crossings/startup.txt

# ----------------------------------------------------------------------------
# False-state probe: the startup bench on 100 mismatch samples at tt and at
# every corner and supply, outside CI. It prints the attempts that ended in
# the false state of the xhigh body model and were run again, and fails on a
# void run, whose ladder ended in the false state on every step. A row that
# misses its limit does not fail the probe.
# ----------------------------------------------------------------------------

PROBE_SAMPLES := 100
PROBE_JOBS    := 2

falsestate: tools cells
	@mkdir -p build/falsestate
	@set -o pipefail; { status=0; \
	  signoff sim signoff/vref.toml startup --schematic --corner tt \
	    --samples $(PROBE_SAMPLES) -j $(PROBE_JOBS) \
	    --out build/falsestate/samples; \
	  signoff sim signoff/vref.toml startup --schematic --samples 0 \
	    -j $(PROBE_JOBS) --out build/falsestate/corners; \
	  for part in samples corners; do \
	    runs=build/falsestate/$$part/spec/startup; \
	    count=$$(ls -d $$runs/*/ | wc -l); \
	    again=$$(cat $$runs/*/run.log | grep -c 'ended in the false state'); \
	    void=$$(for run in $$runs/*/; do grep -qs '^error:' $$run/post.log \
	      || [ ! -s $$run/post.log ] && echo $$run; done | wc -l); \
	    echo "$$part: $$count runs, $$again attempts run again, $$void void"; \
	    [ "$$void" -eq 0 ] && [ "$$count" -gt 0 ] || status=1; \
	  done; exit $$status; } 2>&1 | tee build/falsestate/startup.txt

# ----------------------------------------------------------------------------
# Headroom: the saturation margin of every stack of the block at the lowest
# and highest trim code, at ss, fs and sf at -40 C and 1.62 V, where a margin
# under 50 mV fails, and at ff, 85 C, 1.98 V, where it is only printed. The
# table of the headroom study is written on a complete run, refused or not.
# ----------------------------------------------------------------------------

HEADROOM_JOBS := 2

headroom: $(SETUP)
	@mkdir -p build/headroom
	@set -o pipefail; $(PYTHON) -m blocks.vref.headroom --out build/headroom \
	  -j $(HEADROOM_JOBS) 2>&1 | tee build/headroom/headroom.txt

# ----------------------------------------------------------------------------
# Step check: the margin and crossing of the loop bench against the overshoot
# and rise time of a 2 mV step at 0.1 pF and +100 nA, slow and cold at the
# low supply and fast and hot at the high one, outside CI
# ----------------------------------------------------------------------------

STEP_POINTS := ss_cold:1.62 ff_hot:1.98

stepcheck: tools cells
	@mkdir -p build/stepcheck
	@set -o pipefail; { status=0; for point in $(STEP_POINTS); do \
	  corner=$${point%:*}; supply=$${point#*:}; \
	  echo "---- $$corner at $$supply V"; \
	  signoff sim benches/vref/stepcheck.toml step --corner $$corner \
	    --schematic --samples 0 --at cload=0.1p --at vdd=$$supply || status=1; \
	done; exit $$status; } 2>&1 | tee build/stepcheck/step.txt

clean:
	rm -rf build
