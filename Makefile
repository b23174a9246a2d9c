PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/spice/sg13g2_stdcell.spice
PYTHON ?= python3
export TMPDIR := /tmp

# PARALLEL SIMULATIONS
# Simulations at once for signoff run and the tools that start them side by side, each one's
# own count when empty (make test JOBS=2).
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

SEGMENTS := $(shell $(PYTHON) -c "print(','.join('t%d' % i for i in range(15)))")

.PHONY: all decoder model logic lo-table flow flow-png layout layout-png results datasheet datasheet-table step-check settle-check hop crossed test clean

all: decoder layout model datasheet

# PYTHON PACKAGES
# One pinned list, also installed by .ci/run.
PACKAGES := build/.packages

$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

CONFIGS := $(filter-out %.limits.toml signoff/dev%,$(wildcard signoff/*.toml))

# DECODER
decoder: build/fine_decoder.sp

build/fine_decoder.json: rtl/fine_decoder.sv
	@mkdir -p build
	yosys -q -l build/fine_decoder.synth.log -p "read_slang $<; synth -top fine_decoder -flatten; \
	  abc -liberty $(LIBERTY); opt_clean -purge; insbuf -buf sg13g2_buf_1 A X; \
	  tee -o build/fine_decoder.stat stat -liberty $(LIBERTY); write_verilog -noattr build/fine_decoder_syn.v; write_json $@"

build/fine_decoder.sp: build/fine_decoder.json tools/spice_netlist.py
	$(PYTHON) tools/spice_netlist.py $< $(CELL_SPICE) fine_decoder \
	  --port code=fine3,fine4,fine5,fine6 --port segment=$(SEGMENTS) > $@.tmp
	mv $@.tmp $@

# MODEL
# The Verilog-A resonator, compiled for ngspice's OSDI interface; signoff/haltank.toml loads it.
MODEL := build/haltank_model.osdi

model: $(MODEL)

$(MODEL): model/haltank_model.va
	@mkdir -p build
	openvaf $< -o $@

# LOGIC
# Each testbench runs on the RTL and on the synthesised netlist of kit cells, all side by side.
# Icarus cannot read the kit models' specify blocks, so they are left out. The search's netlist
# counts over a window of 64 reference cycles to keep the gate-level run short, and its bench
# takes its tolerances from the window. The RTL bench runs in three parts.
CELL_VERILOG := $(KIT)/verilog/sg13g2_stdcell.v $(KIT)/verilog/sg13g2_udp.v
LOGIC_RTL := rtl/code_search.sv rtl/fine_decoder.sv rtl/haltank_logic.sv
GATE_WINDOW := 64
LOGIC := build/logic
LOGIC_RUNS := decoder_rtl decoder_gates search_rtl_1 search_rtl_2 search_rtl_3 search_gates

build/haltank_logic_syn.v: $(LOGIC_RTL)
	@mkdir -p build
	yosys -q -l build/haltank_logic.synth.log -p "read_slang -G WINDOW=$(GATE_WINDOW) $(LOGIC_RTL) --top haltank_logic; \
	  synth -top haltank_logic -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
	  insbuf -buf sg13g2_buf_1 A X; tee -q -o build/haltank_logic.stat stat -liberty $(LIBERTY); write_verilog -noattr $@"

$(LOGIC)/decoder_rtl.vvp: tb/fine_decoder_tb.sv rtl/fine_decoder.sv
	@mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

$(LOGIC)/decoder_gates.vvp: tb/fine_decoder_tb.sv build/fine_decoder.json
	@mkdir -p $(LOGIC)
	iverilog -g2012 -gno-specify -o $@ $< build/fine_decoder_syn.v $(CELL_VERILOG) \
	  2> $(LOGIC)/decoder_gates.compile.log || { cat $(LOGIC)/decoder_gates.compile.log >&2; exit 1; }

$(LOGIC)/search_rtl.vvp: tb/code_search_tb.sv tb/lo_table.svh $(LOGIC_RTL)
	@mkdir -p $(LOGIC)
	iverilog -g2012 -Itb -o $@ $< $(LOGIC_RTL)

$(LOGIC)/search_gates.vvp: tb/code_search_tb.sv tb/lo_table.svh build/haltank_logic_syn.v
	@mkdir -p $(LOGIC)
	iverilog -g2012 -gno-specify -DGATES -DWINDOW=$(GATE_WINDOW) -Itb -o $@ $< build/haltank_logic_syn.v $(CELL_VERILOG) \
	  2> $(LOGIC)/search_gates.compile.log || { cat $(LOGIC)/search_gates.compile.log >&2; exit 1; }

# A run that exits with an error or leaves out either figure fails the target.
logic: $(addprefix $(LOGIC)/,decoder_rtl.vvp decoder_gates.vvp search_rtl.vvp search_gates.vvp)
	@cd $(LOGIC) && rm -f $(addsuffix .log,$(LOGIC_RUNS)); pids=; \
	for run in $(LOGIC_RUNS); do \
	  case $$run in search_rtl_*) image=search_rtl; part=+part=$${run##*_};; *) image=$$run; part=;; esac; \
	  vvp -n $$image.vvp $$part > $$run.log 2> $$run.err & pids="$$pids $$!"; \
	done; \
	status=0; set -- $(LOGIC_RUNS); \
	for pid in $$pids; do \
	  wait $$pid || { echo "logic: $$1 exited with an error ($(LOGIC)/$$1.err)" >&2; status=1; }; \
	  for figure in failures x_outputs; do \
	    grep -q -E "^$$figure = [0-9]+$$" $$1.log || { echo "logic: no $$figure in $(LOGIC)/$$1.log" >&2; status=1; }; \
	  done; \
	  sed -n "s/^FAIL /$$1: FAIL /p" $$1.log; \
	  grep -E '^(failures|x_outputs) = [0-9]+$$' $$1.log; \
	  shift; \
	done; \
	exit $$status

# LO TABLE
# The search bench's tank from model_sweep at typical (about a minute); the table is committed.
lo-table: decoder layout model $(PACKAGES)
	$(PYTHON) tools/lo_table.py $(JOBS_FLAG)

# LOGIC FLOW
# The code search and the fine decoder through ORFS at the slow and fast corners, into build/flow.
# ORFS follows the RTL and the SDC itself. A change to the flow's own settings starts it afresh.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/haltank_logic/base
FLOW_SETTINGS := flow/config.mk flow/make_tracks.tcl flow/fastroute.tcl

$(FLOW_WORK)/settings.stamp: $(FLOW_SETTINGS)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	touch $@

flow: $(FLOW_WORK)/settings.stamp
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK)

# A picture of the routed block from its GDS, through KLayout's Python module.
flow-png: flow
	@test -n "$(PYTHON_EXE)" || { echo "flow-png: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) tools/flow_png.py $(FLOW_RESULTS)/6_final.gds doc/haltank_logic.png

# LAYOUT
# The fine array from the kit's PCells and its inverter cell, through KLayout's Python module.
# It is redrawn on every call, which takes about a second.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/fine_array.py build/gds/fine_array.gds

layout-png: layout
	$(PYTHON_EXE) layout/fine_array.py build/gds/fine_array.gds --png doc/fine_array.png

# RESULTS AT TYPICAL
# Start-up and code sweeps through signoff sim; writes doc/sweep_typ.csv and two plots.
results: decoder layout model $(PACKAGES)
	$(PYTHON) tools/sweep.py $(JOBS_FLAG)

# MODEL DATASHEET AT TYPICAL
# The model's code sweeps and its fine steps over 20 mismatch samples, through signoff sim.
# It writes doc/model_sweep_typ.csv, doc/model_dnl_typ.csv and two plots, and takes the
# transistor points from doc/sweep_typ.csv without rerunning them.
datasheet: decoder layout model $(PACKAGES)
	$(PYTHON) tools/datasheet.py $(JOBS_FLAG)

# DATASHEET RESULTS
# The results table of doc/datasheet.rst from the last whole signoff run of signoff/haltank.toml
# (build/signoff/haltank/spec/values.csv); writes doc/datasheet_results.rst. From the same
# values, the inductance window for which both coverage rows hold, and the datasheet's modes
# table with the lo and wake benches' own logs; writes doc/inductor_window.rst and doc/datasheet_modes.rst.
datasheet-table: $(PACKAGES)
	$(PYTHON) tools/datasheet_table.py
	$(PYTHON) tools/inductor_window.py
	$(PYTHON) tools/modes_table.py

# TRANSIENT STEP
# Every oscillator bench at typical with its maximum step halved; writes doc/step_check.csv.
step-check: decoder layout model $(PACKAGES)
	$(PYTHON) tools/step_check.py $(JOBS_FLAG)

# FREQUENCY SETTLING
# cover_off and track at each corner read in their window and again late in a longer run,
# and the settling time after enable; writes doc/settle_check.csv.
settle-check: decoder layout model $(PACKAGES)
	$(PYTHON) tools/settle_check.py $(JOBS_FLAG)

# COARSE HOP
# The hop from 63,110 to coarse 64 at typical, one long transient through signoff sim; writes
# doc/hop_typ.csv and doc/hop_typ.png. The fine code after the hop is the model's landing
# code from model_sweep's parameters at typical, unless HOP_FINE names one. HOP_STEP_ERROR
# overrides the model bench's step error at typical (tools/hop.py), which widens the landing's limit.
HOP_FINE ?=
HOP_STEP_ERROR ?=

hop: decoder layout model $(PACKAGES)
	$(PYTHON) tools/hop.py $(JOBS_FLAG) $(if $(HOP_FINE),--fine-after $(HOP_FINE)) $(if $(HOP_STEP_ERROR),--step-error $(HOP_STEP_ERROR))

# CROSSED CORNERS
# Short benches at the supply, temperature and passive crossings beyond the locked
# corners, outside CI; writes doc/crossed_corners.csv. CROSSING=a,b reruns those alone, and
# tools/crossed_corners.py --table rewrites the table from the runs in build/crossed.
crossed: decoder layout model $(PACKAGES)
	$(PYTHON) tools/crossed_corners.py $(JOBS_FLAG) $(if $(CROSSING),--crossing $(CROSSING))

# CHECKS
test: decoder layout model $(PACKAGES)
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:" && cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config $(JOBS_FLAG) || exit 1; done

clean:
	rm -rf build
