PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := kakora_tia kakora_ch kakora_pa kakora_buf kakora_ocl kakora_bias kakora_ls
NETLISTS := $(CELLS:%=build/xschem/%.spice)
IVERILOG ?= iverilog

# PYTHON
# The project's own venv comes first on the PATH, so sign-off's scripts (python3 -m ...) run in it too.
HOST_PYTHON ?= python3
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist rtl stimulus layout pictures flow eye sim model datasheet test crossed clean

all: venv netlist rtl stimulus layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

stimulus: build/benches/prbs7.inc build/benches/eye_save.inc build/benches/wake_save.inc build/benches/wake_pd_save.inc build/benches/pd_save.inc

build/benches/prbs7.inc: kakora/stimulus.py kakora/eye.py | $(VENV)/installed
	@mkdir -p build/benches
	$(PYTHON) -m kakora.stimulus --name iphoto --nodes "0 pd" --periods 3 > $@

# Long transients keep only the terminals that the device-stress figures judge
build/benches/eye_save.inc build/benches/wake_save.inc build/benches/wake_pd_save.inc: build/benches/%_save.inc: benches/%.sp spice/kakora_lane.spice $(NETLISTS) kakora/stress.py
	@mkdir -p build/benches
	$(PYTHON) -m kakora.stress --save hbt $< spice/kakora_lane.spice $(NETLISTS) > $@

# The op bench judges the signal path alone, because the bias core's diodes hold VCB at zero
stimulus: build/benches/op_save.inc

build/benches/op_save.inc: benches/op.sp spice/kakora_lane.spice $(NETLISTS) kakora/stress.py | $(VENV)/installed
	@mkdir -p build/benches
	$(PYTHON) -m kakora.stress --save hbt $< spice/kakora_lane.spice $(NETLISTS) --cells kakora_tia,kakora_ch,kakora_pa,kakora_buf > $@

build/benches/pd_save.inc: benches/pd.sp spice/kakora_lane.spice $(NETLISTS) kakora/stress.py | $(VENV)/installed
	@mkdir -p build/benches
	$(PYTHON) -m kakora.stress --save hbt,lv,hv $< spice/kakora_lane.spice $(NETLISTS) > $@

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem; rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

build/xschem:
	mkdir -p $@

# Sequencer image for ngspice's d_cosim (ivlng). It needs a top module and a timescale.
rtl: build/rtl/kakora_seq.vvp

build/rtl/kakora_seq.vvp: rtl/kakora_seq.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s kakora_seq -o $@ $<

# SEQUENCER BENCHES
# The self-checking bench and the reset test run on the RTL, then on a Yosys netlist of the kit's cells
# for each parameter set that they use. Everything is rebuilt on each call, so that a patched copy of
# the RTL is never judged on an old build. Icarus prints a line for each edge-sensitive ifnone path of
# the cell models, whose specify blocks it skips, so the gate-level compiles write to a log.
SEQ_DIR ?= build/seq
YOSYS ?= yosys
VVP ?= vvp
SEQ_SETS := 5_16_3 7_2_9 1_1_1
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_BENCH := tests/seq/kakora_seq_model.sv tests/seq/kakora_seq_tb.sv
SEQ_RESET := tests/seq/kakora_seq_reset_tb.sv
SEQ_GATES := tests/seq/kakora_seq_gates.sv $(SEQ_SETS:%=$(SEQ_DIR)/kakora_seq_%.v) \
    $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: seq

seq:
	rm -rf $(SEQ_DIR); mkdir -p $(SEQ_DIR)
	$(IVERILOG) -g2012 -Wall -s kakora_seq_tb -o $(SEQ_DIR)/bench.vvp $(SEQ_BENCH) rtl/kakora_seq.sv
	$(IVERILOG) -g2012 -Wall -s kakora_seq_reset_tb -o $(SEQ_DIR)/reset.vvp $(SEQ_RESET) rtl/kakora_seq.sv
	for values in $(SEQ_SETS); do \
	    bias=$${values%%_*}; rest=$${values#*_}; fast=$${rest%_*}; hold=$${rest#*_}; \
	    $(YOSYS) -q -l $(SEQ_DIR)/yosys_$$values.log -p "read_slang rtl/kakora_seq.sv \
	        -G BIAS_CYCLES=$$bias -G FAST_CYCLES=$$fast -G HOLD_CYCLES=$$hold; \
	        synth -top kakora_seq -flatten; dfflibmap -liberty $(SEQ_LIBERTY); \
	        abc -liberty $(SEQ_LIBERTY); opt_clean -purge; rename kakora_seq kakora_seq_$$values; \
	        write_verilog -noattr $(SEQ_DIR)/kakora_seq_$$values.v" || exit 1; \
	done
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s kakora_seq_tb -o $(SEQ_DIR)/bench_gates.vvp \
	    $(SEQ_BENCH) $(SEQ_GATES) > $(SEQ_DIR)/bench_gates.log 2>&1 || { cat $(SEQ_DIR)/bench_gates.log; exit 1; }
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s kakora_seq_reset_tb -o $(SEQ_DIR)/reset_gates.vvp \
	    $(SEQ_RESET) $(SEQ_GATES) > $(SEQ_DIR)/reset_gates.log 2>&1 || { cat $(SEQ_DIR)/reset_gates.log; exit 1; }
	@echo "seq: RTL"
	$(VVP) -n $(SEQ_DIR)/bench.vvp
	$(VVP) -n $(SEQ_DIR)/reset.vvp
	@echo "seq: gate-level netlists"
	$(VVP) -n $(SEQ_DIR)/bench_gates.vvp
	$(VVP) -n $(SEQ_DIR)/reset_gates.vvp

# Magic draws each cell on the kit's PCells. A script that stops early leaves no GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := kakora_ch kakora_tia
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/kakora.tcl layout/devices.py
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

pictures: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $* $@ --script layout/$*.tcl

# Sequencer through the kit's OpenROAD flow, timed at its slow and fast corners, with the kit's DRC
FLOW_GDS := build/flow/results/ihp-sg13g2/kakora_seq/base/6_final.gds

flow: | $(VENV)/installed
	$(PYTHON) flow/run.py --work build/flow

$(FLOW_GDS): rtl/kakora_seq.sv flow/config.mk flow/kakora_seq.sdc flow/tracks.tcl flow/fastroute.tcl flow/timing.tcl flow/run.py | $(VENV)/installed
	$(PYTHON) flow/run.py --work build/flow

doc/kakora_seq_layout.png: $(FLOW_GDS) flow/picture.py
	$(KLAYOUT_PYTHON) flow/picture.py $< $@

# The whole lane at the typical corner, with the eye diagram
eye: all
	signoff sim signoff/kakora.toml eye --corner tt

# One bench at one corner, without its mismatch samples unless SAMPLES is given
BENCH ?= eye
CORNER ?= tt
SAMPLES ?= 0

sim: all
	signoff sim signoff/kakora.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# The model at the typical corner: its figures, and the BER curve against OMA in its run folder
model: all
	signoff sim signoff/kakora.toml model --corner tt --samples 0 --out build/model
	@echo "BER against OMA: build/model/spec/model/tt/ber.txt and ber.png"

# The datasheet's plots and its characteristics table, from the run folders that `make test` leaves
DATASHEET_RUNS ?= build/signoff/kakora

datasheet: | $(VENV)/installed
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUNS) --out doc

# The README's test command: unit tests, then sign-off of every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Crossed corners, outside CI: each block's shortest bench once at the crossings of supply,
# temperature, transistors and passives that the locked corners leave out
CROSSED_CORNERS := ss_high_cold ff_low_hot slow_dev_fast_rc_hot fast_dev_slow_rc_cold
CROSSED_BENCHES := op ac stab start droop pd

crossed: all
	@mkdir -p build/crossed; : > build/crossed/results.txt
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    signoff sim sweeps/crossed.toml $$bench --corner $$corner --samples 0 2>&1 | tee -a build/crossed/results.txt; \
	done; done

clean:
	rm -rf build
