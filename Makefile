PYTHON ?= python3
CONFIG := signoff/felspar_ramp.toml
RAMP_RUN := build/signoff/felspar_ramp.sim.ramp/spec/ramp/tt

.PHONY: all rtl test ramp signoff check clean

all: rtl

rtl: build/rtl/ramp_logic.vvp

build/rtl/ramp_logic.vvp: rtl/ramp_logic.sv rtl/ramp_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

# the whole circuit at tt: a full ramp, its INL, DNL and power, and a plot
ramp: rtl
	signoff sim $(CONFIG) ramp --corner tt
	$(PYTHON) -m meas.waveform ramp $(RAMP_RUN)/ramp.txt --first-edge-after 490n --out build/ramp_tt.txt
	$(PYTHON) -m meas.plot ramp build/ramp_tt.txt build/ramp_tt.png

signoff: rtl
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
