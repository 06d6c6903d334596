# snapfuse build: xschem netlists, fuse model, logic
SHELL := /bin/bash
CELLS := bias_gen rail_reg level_shift dt_buffer fuse_switch footer read_col
NETLISTS := $(CELLS:%=build/xschem/%.spice)
OSDI := build/veriloga/efuse.osdi
CONFIG := signoff/snapfuse.toml

.PHONY: all netlists osdi layout test signoff sim clean
all: netlists osdi cosim layout

netlists: $(NETLISTS)
osdi: $(OSDI)

# xschem fails where HOME has no .xschem, so it gets a private one
build/home/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/home/.xschem
	mkdir -p build/xschem
	rm -f $@
	HOME=$(CURDIR)/build/home xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# drawn blocks: each script writes its GDS and leaves its log beside it
LAYOUTS := rail_reg
GDS := $(LAYOUTS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

$(OSDI): veriloga/efuse.va
	mkdir -p build/veriloga
	openvaf -o $@ $<

test: all
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build

# sequencer: Icarus bench, and the image that ngspice runs through d_cosim
.PHONY: logic logic-figures cosim
RTL := rtl/snapfuse_seq.sv

logic: build/rtl/tb_snapfuse_seq.vvp
	vvp -n $<

logic-figures: build/rtl/tb_snapfuse_seq.vvp
	vvp -n $< +figures

build/rtl/tb_snapfuse_seq.vvp: $(RTL) rtl/tb_snapfuse_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

cosim: build/rtl/snapfuse_seq.vvp

build/rtl/snapfuse_seq.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# whole row at typical, and its plot
.PHONY: row
ROW_RUN := build/signoff/snapfuse.sim.row/spec/row/tt
row: all
	signoff sim $(CONFIG) row --corner tt
	python3 tools/plot_row.py $(ROW_RUN)/row_waves.txt doc/row_tt.png
