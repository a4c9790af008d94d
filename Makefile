# tough-hold build

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
CELL_VERILOG := $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v
PYTHON ?= python3
# the kit's Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

BUILD := build
RTL := rtl/wake_seq.sv
SEQ_BENCH := benches/seq/wake_seq_tb.sv

.PHONY: all seq flow cosim-check test signoff check wake layout layout-plot crossings records datasheet-curves clean FORCE

all: $(BUILD)/wake_seq.v $(BUILD)/wake_seq.spice $(BUILD)/wake_seq.vvp $(BUILD)/seq/rtl.vvp $(BUILD)/seq/gate.vvp \
  $(BUILD)/model/th_model.vvp layout

# Synthesis onto sky130_fd_sc_hd
# The arming latch is kept as a black box and typed as the kit's dlrtn cell,
# because generic synthesis folds its reset into the gate and so races D
# against GATE at run entry. Outputs get drive-2 buffers for the analog loads.
$(BUILD)/wake_seq.v $(BUILD)/wake_seq.json &: $(RTL) Makefile
	@mkdir -p $(BUILD)
	@echo "yosys: synthesising $(RTL) onto sky130_fd_sc_hd"
	@TMPDIR=/tmp yosys -q -l $(BUILD)/wake_seq.yosys.log -p " \
	  read_liberty -lib $(LIBERTY); \
	  read_slang --blackboxed-module reset_latch $(RTL); \
	  hierarchy -check -top wake_seq; \
	  chtype -set sky130_fd_sc_hd__dlrtn_1 t:reset_latch; \
	  synth -top wake_seq -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	  rename -wire -suffix _reg t:*__df* t:*__dl*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X; \
	  opt_clean -purge; \
	  check -assert -noinit; \
	  tee -o $(BUILD)/wake_seq.stat stat -liberty $(LIBERTY); \
	  write_verilog -noattr -noexpr $(BUILD)/wake_seq.v; \
	  write_json $(BUILD)/wake_seq.json"
	@echo "yosys: $$(grep -Eo '[0-9]+ +[0-9.]+ +cells' $(BUILD)/wake_seq.stat | awk '{print $$1}') cells in $(BUILD)/wake_seq.v"

# Kit path of the last build
# The file changes only with PDK_ROOT, so that a kit in another place rewrites what names its path.
$(BUILD)/kit_path: FORCE
	@mkdir -p $(BUILD)
	@echo '$(PDK_ROOT)' | cmp -s - $@ || echo '$(PDK_ROOT)' > $@

FORCE:

# Gate-level SPICE subcircuit
$(BUILD)/wake_seq.spice: $(BUILD)/wake_seq.json scripts/gate_spice.py $(BUILD)/kit_path
	@echo "spice: writing $@"
	@$(PYTHON) scripts/gate_spice.py $(BUILD)/wake_seq.json $(CELL_SPICE) $(LIBERTY) $@

# Co-simulation image for d_cosim
$(BUILD)/wake_seq.vvp: benches/seq/wake_seq_cosim.sv $(RTL)
	@mkdir -p $(BUILD)
	@echo "iverilog: compiling $(RTL) for d_cosim"
	@$(IVERILOG) -s wake_seq_cosim -o $@ benches/seq/wake_seq_cosim.sv $(RTL)

# Real-number model with the sequencer RTL
MODEL := model/plusargs.sv model/th_model.sv model/th_model_tb.sv

$(BUILD)/model/th_model.vvp: $(MODEL) $(RTL)
	@mkdir -p $(BUILD)/model
	@echo "iverilog: compiling the real-number model"
	@$(IVERILOG) -s th_model_tb -o $@ $(MODEL) $(RTL)

# Sequencer testbench on the RTL and on the gate netlist
$(BUILD)/seq/rtl.vvp: $(SEQ_BENCH) $(RTL)
	@mkdir -p $(BUILD)/seq
	@echo "iverilog: compiling the testbench on the RTL"
	@$(IVERILOG) -s wake_seq_tb -o $@ $(SEQ_BENCH) $(RTL)

$(BUILD)/seq/gate.vvp: $(SEQ_BENCH) $(BUILD)/wake_seq.v
	@mkdir -p $(BUILD)/seq
	@echo "iverilog: compiling the testbench on the gate netlist"
	@iverilog -g2012 -Wno-timescale -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 \
	  -s wake_seq_tb -o $@ $(SEQ_BENCH) $(BUILD)/wake_seq.v $(CELL_VERILOG)

# Drawn blocks
# Always rebuilt, because a planted fault patches a script and then runs this target.
BLOCKS := ota sampler beta_ref bias_gen wake_osc

layout:
	@mkdir -p $(BUILD)/layout
	@for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/$$block.py $(BUILD)/layout/$$block.gds; \
	done

# Run both and sum the figures
# A run that stops without its summary line fails the target.
seq: $(BUILD)/seq/rtl.vvp $(BUILD)/seq/gate.vvp
	@failures=0; unknown=0; \
	for netlist in rtl gate; do \
	  echo "seq: running the testbench on the $$netlist netlist"; \
	  (cd $(BUILD)/seq && vvp -n $$netlist.vvp +netlist=$$netlist) | tee $(BUILD)/seq/$$netlist.log; \
	  summary=$$(grep -E '^summary failures [0-9]+ unknown [0-9]+$$' $(BUILD)/seq/$$netlist.log || true); \
	  if [[ -z "$$summary" ]]; then \
	    echo "seq: no summary from the $$netlist run" >&2; exit 1; \
	  fi; \
	  read -r _ _ count _ unknown_count <<< "$$summary"; \
	  failures=$$((failures + count)); unknown=$$((unknown + unknown_count)); \
	done; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"

# Sequencer through the stock OpenROAD flow
flow:
	@PYTHON=$(PYTHON) flow/run.sh

# Short ngspice runs of the RTL behind d_cosim and of the gate netlist
# Each run deck gets the kit's tt models and the project root for its includes.
# The d_cosim wrapper is copied into the run with $ROOT filled in, because
# ngspice reads the copy before the one on its source path and fills in nothing.
# The RTL run deck includes the kit's cells for the wrapper's buffers; the gate
# netlist includes them itself.
cosim-check: $(BUILD)/wake_seq.spice $(BUILD)/wake_seq.vvp
	@for netlist in rtl gate; do \
	  run=$(BUILD)/cosim/$$netlist; \
	  rm -rf $$run; mkdir -p $$run; \
	  deck=benches/seq/cosim_$$netlist.spice; \
	  { head -n 1 $$deck; \
	    echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	    echo ".temp 27"; \
	    if [[ $$netlist == rtl ]]; then echo ".include $(CELL_SPICE)"; fi; \
	    tail -n +2 $$deck | sed 's|\$$ROOT|$(CURDIR)|g'; } > $$run/deck.sp; \
	  mkdir -p $$run/benches; \
	  sed 's|\$$ROOT|$(CURDIR)|g' benches/seq_cosim.spice > $$run/benches/seq_cosim.spice; \
	  printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' \
	    'setcs sourcepath = ( $$sourcepath $(CURDIR) )' > $$run/.spiceinit; \
	  echo "cosim-check: ngspice run of the $$netlist sequencer at tt"; \
	  (cd $$run && SPICE_USERINIT_DIR=$(CURDIR)/$$run ngspice -b deck.sp > run.log 2>&1) \
	    || { echo "cosim-check: ngspice failed, see $$run/run.log" >&2; exit 1; }; \
	  $(PYTHON) benches/seq/cosim_check.py $$run/edges.dat $$netlist; \
	done

# Tests of the measurement code and of the build
test: all
	@echo "test: measurement code"
	@$(PYTHON) -m pytest -q measure/tests
	@$(MAKE) -s cosim-check

# Sign-off of every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each configuration's wall and CPU time is printed after its verdict.
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff: running $$config"; \
	  TIMEFORMAT="signoff: $$config took %R s of wall time, %U s user and %S s system CPU"; \
	  time signoff run $$config || exit 1; \
	done
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending

check: test signoff

# Main job: the wake bench at tt, and a plot of VREF, SMP and the enables
wake: all
	@signoff sim signoff/tough_hold.toml wake --corner tt
	@PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/wake_plot.py build/signoff/tough_hold.sim.wake/spec/wake/tt_cload_4.7n_esr_5m/wake.dat build/wake_tt.png
	@echo "wake: plot in build/wake_tt.png"

# Pictures of the drawn OTA and of the four leaf blocks with their sizes; doc/plots/ota_layout.png
# and doc/plots/blocks_layout.png are copies of them
layout-plot: layout
	@$(PYTHON_EXE) doc/plots/layout_plot.py $(BUILD)/layout/ota.gds $(BUILD)/ota_layout.png
	@$(PYTHON_EXE) doc/plots/blocks_layout_plot.py $(BUILD)/layout $(BUILD)/blocks_layout.png

# Corner crossings outside CI
# Each bench runs once at each crossing through signoff sim, four simulations at a time.
crossings: all
	@mkdir -p $(BUILD)
	@$(PYTHON) crossings/crossings.py crossings/tough_hold_crossings.toml | tee $(BUILD)/crossings.log

# Ten-millisecond model records outside CI
# The model is fitted at each corner by the model bench, then run for 10 ms in power-down and for
# a wake-up and 100 refresh periods. doc/plots/pd_record.png is a copy of build/records/pd_record.png.
records: all
	@$(PYTHON) -m model.records | tee $(BUILD)/records.log

# Curves of the datasheet outside CI
# Each bench runs through signoff sim, three simulations at a time, and the plots are written to doc/plots/.
datasheet-curves: all
	@PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/datasheet_curves.py

clean:
	rm -rf $(BUILD)
