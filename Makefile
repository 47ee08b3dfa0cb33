PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/felspar_ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_OUT := build/signoff/felspar_ramp.sim.ramp
RAMP_RUN := $(RAMP_OUT)/spec/ramp/tt

.PHONY: all rtl layout layout-plot python test ramp crossings signoff check clean

all: rtl layout

rtl: build/rtl/ramp_logic.vvp

build/rtl/ramp_logic.vvp: rtl/ramp_logic.sv rtl/ramp_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the drawn core; rebuilt on every call, since it takes about a second
layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/ramp_core.py build/layout/ramp_core.gds

layout-plot: layout
	$(LAYOUT_PYTHON) layout/png.py build/layout/ramp_core.gds layout/ramp_core.png 900 900

# the measurements' own packages, installed only where missing
python:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

test: rtl python
	$(PYTHON) -m pytest -q tests

# the whole circuit at tt: a full ramp, its INL, DNL and power, and a plot
# signoff prints only at the end, so the logic's progress lines are shown from the run log
ramp: rtl layout python
	@echo "ramp: 13.5 us of the whole circuit at tt in one ngspice thread, a line every sixteen codes"
	@rm -rf $(RAMP_OUT) && mkdir -p build
	@signoff sim $(CONFIG) ramp --corner tt > build/ramp_tt.log 2>&1 & pid=$$!; \
	    tail -n +1 -F --pid=$$pid $(RAMP_RUN)/run.log 2>/dev/null | grep --line-buffered "ramp_logic:"; \
	    wait $$pid; status=$$?; cat build/ramp_tt.log; exit $$status
	$(PYTHON) -m meas.waveform ramp $(RAMP_RUN)/ramp.txt --first-edge-after 490n --out build/ramp_tt.txt
	$(PYTHON) -m meas.plot ramp build/ramp_tt.txt build/ramp_tt.png

# each block's shortest bench at the crossing corners, once, outside CI
CROSSINGS := ff_low_hot,ss_high_cold,ss_bcs_hot,ff_wcs_cold
crossings: rtl layout python
	signoff sim benches/crossings.toml segments buffer loop sleep step --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

# every configuration, each to its own verdict line
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
