# kakora build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := kakora_tia kakora_ch kakora_pa kakora_buf kakora_ocl kakora_bias kakora_ls
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build
