PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/felspar_ramp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_OUT := build/signoff/felspar_ramp.sim.ramp
RAMP_RUN := $(RAMP_OUT)/spec/ramp/tt

.PHONY: all rtl model logic-bench reset-bench reset-gate logic-gate model-linearity layout layout-plot python test ramp crossings interface flow routed routed-sim noise output-stage linearity-budget datasheet supply-rejection signoff check clean

all: rtl model layout

# the logic that the benches cosimulate: LOGIC=routed takes the flow's netlist
# with the kit's cell models in place of the RTL
LOGIC ?= rtl
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_SOURCES_rtl := rtl/ramp_logic.sv
LOGIC_SOURCES_routed := rtl/ramp_logic_routed.v $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
ifeq ($(LOGIC_SOURCES_$(LOGIC)),)
$(error LOGIC must be rtl or routed)
endif

rtl: build/rtl/ramp_logic.vvp

# the cell models add a root module each, so the wrapper is named as the root
build/rtl/ramp_logic.vvp: $(LOGIC_SOURCES_$(LOGIC)) rtl/ramp_logic_cosim.sv build/rtl/source.$(LOGIC)
	iverilog -g2012 -s ramp_logic_cosim -o $@ $(filter %.v %.sv,$^) 2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log; exit 1; }
	@echo "build/rtl/ramp_logic.vvp from the $(LOGIC) logic"

# the stamp of the last build's source, so a change of LOGIC rebuilds the vvp
build/rtl/source.%:
	mkdir -p build/rtl
	rm -f build/rtl/source.*
	touch $@

# real-number model and the logic's testbenches
MODEL := rtl/ramp_logic.sv model/felspar_ramp_model.sv

model: build/model/ramp_tb.vvp build/model/logic_tb.vvp build/model/reset_tb.vvp

build/model/ramp_tb.vvp: $(MODEL) model/ramp_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/logic_tb.vvp: $(MODEL) model/logic_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/reset_tb.vvp: rtl/ramp_logic.sv model/reset_tb.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

logic-bench: build/model/logic_tb.vvp
	vvp -n $<

reset-bench: build/model/reset_tb.vvp
	vvp -n $<

# the reset test and the logic testbench on a gate netlist of the logic, by default
# yosys's own mapping to the kit's cells; GATE_NETLIST can name another, such as the routed one
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATE_NETLIST ?= build/model/ramp_logic_gate.v

build/model/ramp_logic_gate.v: rtl/ramp_logic.sv
	mkdir -p build/model
	yosys -q -p "read_slang $<; synth -top ramp_logic -flatten; dfflibmap -liberty $(LIBERTY); \
	    abc -liberty $(LIBERTY); opt_clean; write_verilog -noattr $@"

# icarus stops at the kit's ifnone edge paths, so the cells are read without
# their specify blocks, and the flops' delayed inputs are joined to the pins
build/model/sg13g2_cells.v: $(CELL_MODELS)/sg13g2_stdcell.v
	mkdir -p build/model
	sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' $< > $@

build/model/reset_gate.vvp: $(GATE_NETLIST) build/model/sg13g2_cells.v model/reset_tb.sv
	iverilog -g2012 -o $@ $^ $(CELL_MODELS)/sg13g2_udp.v

reset-gate: build/model/reset_gate.vvp
	vvp -n $<

build/model/logic_gate.vvp: $(GATE_NETLIST) build/model/sg13g2_cells.v model/felspar_ramp_model.sv model/logic_tb.sv
	iverilog -g2012 -o $@ $^ $(CELL_MODELS)/sg13g2_udp.v

logic-gate: build/model/logic_gate.vvp
	vvp -n $<

# the drawn core; rebuilt on every call, since it takes about a second. the kit's
# pcell library writes its preprocessed modules under a fixed name in the temporary
# folder and deletes them, so two builds at once (signoff's fault copies) each get
# a folder of their own
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(LAYOUT_PYTHON) layout/ramp_core.py build/layout/ramp_core.gds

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

# the model's ramp for every mismatch sample, built from that sample's segments,
# buffer and output_path runs as the model bench builds it, outside CI; about a
# CPU-minute a sample, so two CPU-hours at the four corners with 30 samples each
MODEL_CORNERS ?= tt,ss_hot,ss_cold,ff_hot
MODEL_SAMPLES ?= 30
MODEL_JOBS ?= 2
model-linearity: build/model/ramp_tb.vvp layout python
	signoff sim $(CONFIG) segments buffer output_path --corner $(MODEL_CORNERS) --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	    --out build/model-linearity > build/model-linearity.txt 2>&1; status=$$?; \
	    cat build/model-linearity.txt; exit $$status
	$(PYTHON) -m model.linearity build/model-linearity --vvp build/model/ramp_tb.vvp \
	    --table build/model-linearity/table.txt

# the latch drivers' timing at the lock's corners and a fast cold one, two at a
# time; the corners go one a run, since the bench's supply is vddd alone
INTERFACE_OUT := build/flow/interface
INTERFACE_CORNERS := ff_hot ff_cold ss_cold ss_hot tt
INTERFACE_FIGURES := clock_pin_ff insertion_a_ps insertion_b_ps hold_ps line_min_ps seg_min_ps setup_ps line_max_ps seg_max_ps

interface:
	@rm -rf $(INTERFACE_OUT) && mkdir -p $(INTERFACE_OUT)
	@printf "%s\n" $(INTERFACE_CORNERS) | xargs -P 2 -I CORNER sh -c \
	    'signoff sim benches/interface.toml interface --corner CORNER --schematic --out $(INTERFACE_OUT)/CORNER -j 1 \
	        > $(INTERFACE_OUT)/CORNER.txt 2>&1 || { cat $(INTERFACE_OUT)/CORNER.txt; exit 1; }'
	@$(PYTHON) flow/interface_table.py $(INTERFACE_OUT) $(INTERFACE_CORNERS) -- $(INTERFACE_FIGURES)

# the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners
FLOW_WORK := build/flow/orfs
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ramp_logic/base

flow:
	bash flow/run.sh $(FLOW_WORK)

# the routed netlist from a fresh flow run, then its simulation
routed: flow
	{ echo "// Generated by flow/run.sh through make routed; do not edit."; cat $(FLOW_RESULTS)/6_final.v; } > rtl/ramp_logic_routed.v
	$(MAKE) routed-sim

routed-sim:
	mkdir -p build/flow/routed
	iverilog -g2012 -o build/flow/routed/ramp_logic_routed.vvp flow/ramp_logic_routed_tb.sv rtl/ramp_logic_routed.v \
	    $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
	vvp -n build/flow/routed/ramp_logic_routed.vvp

# output noise at codes 0, 128 and 255 from .noise at tt, outside CI; about a minute
NOISE_OUT ?= build/noise
noise: layout
	mkdir -p $(dir $(NOISE_OUT))
	signoff sim benches/noise.toml noise --corner tt --out $(NOISE_OUT) > $(NOISE_OUT).txt 2>&1; \
	    status=$$?; cat $(NOISE_OUT).txt; exit $$status

# the output stage alone under mismatch (30 seeds a corner) and the headroom of
# the follower and output stage devices, on the schematics, outside CI
OUTPUT_STAGE := build/output_stage
OUTPUT_CORNERS := tt,ss_hot,ss_cold,ff_hot
output-stage:
	@rm -rf $(OUTPUT_STAGE) && mkdir -p $(OUTPUT_STAGE)
	signoff sim benches/output_stage.toml output_mismatch --samples 30 --schematic -j 3 \
	    --out $(OUTPUT_STAGE)/mismatch > $(OUTPUT_STAGE)/mismatch.log 2>&1; \
	    status=$$?; cat $(OUTPUT_STAGE)/mismatch.log; exit $$status
	signoff sim benches/output_stage.toml output_headroom --corner $(OUTPUT_CORNERS) --samples 0 --schematic -j 3 \
	    --out $(OUTPUT_STAGE)/headroom > $(OUTPUT_STAGE)/headroom.log 2>&1; \
	    status=$$?; cat $(OUTPUT_STAGE)/headroom.log; exit $$status
	$(PYTHON) -m meas.output_stage mismatch $(OUTPUT_STAGE)/mismatch --corners $(OUTPUT_CORNERS) \
	    --table $(OUTPUT_STAGE)/mismatch_table.txt
	$(PYTHON) -m meas.output_stage headroom $(OUTPUT_STAGE)/headroom --corners $(OUTPUT_CORNERS) \
	    --table $(OUTPUT_STAGE)/headroom_table.txt

# the segment INL of a segments run split into the array, the M5 copy and the
# output stage, per corner over its mismatch samples; BUDGET_RST also writes it
# as an RST list-table, BUDGET_CORNERS names the corners that must be there
BUDGET_RST ?=
BUDGET_CORNERS ?=
linearity-budget: python
	$(PYTHON) -m meas.budget $(RUN) $(if $(BUDGET_CORNERS),--corners $(BUDGET_CORNERS)) $(if $(BUDGET_RST),--rst $(BUDGET_RST))

# the datasheet's generated tables and plots, and the README's results table, from
# the sign-off run folders and the supply rejection run; a run folder does not
# record its commit, so COMMIT names it, by default the HEAD of the clone that
# holds RUN, which is right only while that clone has not moved since the run
RUN ?= build/signoff/felspar_ramp
CORE_RUN ?= $(dir $(RUN))ramp_core
COMMIT ?=
RUN_COMMAND ?= make signoff
SUPPLY_REJECTION_RUN ?= build/supply-rejection
SUPPLY_REJECTION_COMMIT ?=
# the model's linearity needs each sample's buffer and output_path runs, which only
# make model-linearity makes
MODEL_RUN ?= build/model-linearity
MODEL_COMMIT ?=
datasheet: python build/model/ramp_tb.vvp
	$(PYTHON) -m model.linearity $(MODEL_RUN) --vvp build/model/ramp_tb.vvp --table doc/model_linearity.txt \
	    --name "the make model-linearity run$(if $(MODEL_COMMIT), of commit $(MODEL_COMMIT))"
	$(PYTHON) -m meas.datasheet $(RUN) $(if $(COMMIT),--commit $(COMMIT)) --core $(CORE_RUN) --run-command "$(RUN_COMMAND)" \
	    --model-linearity doc/model_linearity.txt --supply-rejection $(SUPPLY_REJECTION_RUN) \
	    $(if $(SUPPLY_REJECTION_COMMIT),--supply-rejection-commit $(SUPPLY_REJECTION_COMMIT)) --datasheet doc/datasheet.rst \
	    --readme README.md
	$(PYTHON) -m meas.figures $(RUN) $(if $(COMMIT),--commit $(COMMIT)) --ramp doc/ramp.png --step doc/step.png --wake doc/wake.png

# the rejection of VDDA and VDDD ripple at OUT at codes 0, 128 and 255 from .ac, at
# the four corners two at a time, outside CI; under a minute a corner
SUPPLY_REJECTION_CORNERS ?= tt,ss_hot,ss_cold,ff_hot
supply-rejection: layout python
	@rm -rf $(SUPPLY_REJECTION_RUN) && mkdir -p $(dir $(SUPPLY_REJECTION_RUN))
	signoff sim benches/supply_rejection.toml supply_rejection --corner $(SUPPLY_REJECTION_CORNERS) -j 2 \
	    --out $(SUPPLY_REJECTION_RUN) > $(SUPPLY_REJECTION_RUN).txt 2>&1; \
	    status=$$?; cat $(SUPPLY_REJECTION_RUN).txt; exit $$status
	$(PYTHON) -m meas.supply_rejection $(SUPPLY_REJECTION_RUN) --table $(SUPPLY_REJECTION_RUN)/table.txt

# every configuration, each to its own verdict line
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
