# snapfuse build: xschem netlists, device stress lists, fuse model, logic, layouts
SHELL := /bin/bash
.DELETE_ON_ERROR:
CELLS := bias_gen rail_reg vl_clamp level_shift dt_buffer fuse_switch footer read_col
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# an interpreter with the klayout module
PYTHON_EXE ?= python3
STRESS_BENCHES := startup ramp wake row pulse program read idle powerdown nosupply
STRESS := build/stress/devices.txt build/stress/report.ctl \
  $(STRESS_BENCHES:%=build/stress/%_save.ctl) $(STRESS_BENCHES:%=build/stress/%_max.ctl)
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
OSDI := build/veriloga/efuse.osdi
CONFIG := signoff/snapfuse.toml
BLOCK_CONFIGS := signoff/bias_gen.toml signoff/rail_reg.toml

.PHONY: all netlists stress osdi layout layout-plot test signoff sim clean
all: netlists osdi cosim layout

# the stress lists follow the netlists, so a fault built with make netlists gets them too
netlists: $(NETLISTS) stress
stress: $(STRESS)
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

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null
	test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

layout-plot: $(LAYOUTS:build/layout/%.gds=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

# every device of the macro under the bench rig, flattened, and the control lines each transient bench includes;
# the rig's own drivers and loads stand for the soc and are not rated here
STRESS_TOOL := tools/stress_devices.py
build/stress/devices.txt: $(STRESS_TOOL) $(NETLISTS) spice/column.spice spice/snapfuse.spice benches/rig.spice
	@test -f "$(KIT_CELLS)" || { echo "no standard cell netlist at $(KIT_CELLS)"; exit 1; }
	mkdir -p build/stress
	python3 $(STRESS_TOOL) list --under xdut --out $@ $(NETLISTS) spice/column.spice spice/snapfuse.spice benches/rig.spice $(KIT_CELLS)

build/stress/%_save.ctl build/stress/%_max.ctl: benches/%.sp build/stress/devices.txt $(STRESS_TOOL)
	python3 $(STRESS_TOOL) bench --list build/stress/devices.txt --out build/stress/$* $<

build/stress/report.ctl: $(STRESS_TOOL)
	mkdir -p build/stress
	python3 $(STRESS_TOOL) report --out $@

$(OSDI): veriloga/efuse.va
	mkdir -p build/veriloga
	openvaf -o $@ $<

test: all
	python3 -m pytest -q tests crossings
	for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done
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
# a missed row still leaves waveforms to plot; the target then fails with signoff's status
row: all
	status=0; signoff sim $(CONFIG) row --corner tt || status=$$?; \
	test -s $(ROW_RUN)/row_waves.txt || exit 1; \
	python3 tools/plot_row.py $(ROW_RUN)/row_waves.txt doc/row_tt.png && exit $$status

# datasheet plots from their own runs; the mismatch histogram reads a whole run's values
.PHONY: datasheet-plots
DATASHEET := build/datasheet
DATASHEET_VALUES ?= build/signoff/snapfuse/spec/values.csv
DATASHEET_VALUES_RUN ?= the whole signoff run of $(DATASHEET_VALUES)
DATASHEET_SIM := signoff sim $(CONFIG) BENCH --corner CORNER --samples 0 -j 2 --out $(DATASHEET)/BENCH_CORNER
DATASHEET_RUNS := drive:tt drive:ss_hot drive:ss_cold drive:ff_hot drive:ff_cold wake:tt pulse:tt read:tt
PLOT_DATASHEET := python3 tools/plot_datasheet.py

# the revision is taken before the plots are rewritten, which would make it dirty; a run may miss a row
# (at tt the read bench misses the pending lv_stress_read) and still plots, but any other exit fails
datasheet-plots: all
	revision=$$(git describe --always --dirty); \
	mkdir -p $(DATASHEET); \
	for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corner=$${run#*:}; log=$(DATASHEET)/$${bench}_$${corner}.log; \
	  command='$(DATASHEET_SIM)'; command=$${command//BENCH/$$bench}; command=$${command//CORNER/$$corner}; \
	  echo "$$command"; \
	  status=0; $$command >$$log 2>&1 || status=$$?; \
	  if [ $$status -eq 1 ] && grep -q '^row .*, missed' $$log; then grep '^row .*, missed' $$log; \
	  elif [ $$status -ne 0 ]; then echo "signoff sim exit $$status, see $$log"; tail -5 $$log; exit 1; fi; \
	done; \
	$(PLOT_DATASHEET) drive $(DATASHEET) doc/drive_vpp.png && \
	$(PLOT_DATASHEET) mismatch $(DATASHEET_VALUES) doc/drive_mismatch.png && \
	$(PLOT_DATASHEET) wake $(DATASHEET) doc/wake.png && \
	$(PLOT_DATASHEET) pulse $(DATASHEET) doc/program_pulse.png && \
	$(PLOT_DATASHEET) read $(DATASHEET) doc/read.png && \
	$(PLOT_DATASHEET) list $(DATASHEET) --values $(DATASHEET_VALUES) --values-run "$(DATASHEET_VALUES_RUN)" \
	  --revision $$revision --sim '$(DATASHEET_SIM)' --out doc/plots.rst

# shortest benches once at the crossings, outside CI; a missed row is a result, a run error fails the target
.PHONY: crossings crossing-runs
CROSSING_JOBS ?= 4
CROSSINGS := ss_cold_vmax ff_hot_vmin ss_rc_low ff_rc_high
READ_CROSSINGS := $(CROSSINGS) sf_cold sf_hot fs_cold fs_hot
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),bias_gen.bias_offset.$(corner) rail_reg.rail_ratio.$(corner) \
  snapfuse.pulse.$(corner) snapfuse.program.$(corner) snapfuse.startup.$(corner) snapfuse.drive.$(corner)) \
  $(READ_CROSSINGS:%=snapfuse.read.%)
CROSSING_STAMPS := $(CROSSING_RUNS:%=build/crossings/stamps/%.rc)
CROSSING_INPUTS := $(NETLISTS) $(OSDI) $(LAYOUTS) $(wildcard crossings/*.toml signoff/*.toml benches/* spice/*.spice)

crossings: all
	python3 -m pytest -q crossings
	status=0; $(MAKE) -k -j$(CROSSING_JOBS) crossing-runs || status=1; \
	python3 crossings/collect.py table build/crossings $(CROSSING_RUNS) \
	  --rst build/crossings/table.rst --md build/crossings/table.md || status=1; \
	cat build/crossings/table.md; \
	if [ $$status -ne 0 ]; then echo "CROSSINGS FAILED: a run errored, see build/crossings/logs"; exit 1; fi

crossing-runs: $(CROSSING_STAMPS)

# a run's name is CONFIG.BENCH.CORNER; signoff sim exits 1 on a missed row, which collect.py tells from an error
build/crossings/stamps/%.rc: $(CROSSING_INPUTS)
	@mkdir -p build/crossings/stamps build/crossings/logs
	@rm -f $@
	@set -- $(subst ., ,$*); out=build/crossings/$$1/$$2/$$3; echo "crossing $*"; \
	signoff sim crossings/$$1.toml $$2 --corner $$3 --samples 0 -j 1 --out $$out >build/crossings/logs/$*.log 2>&1; \
	rc=$$?; \
	if python3 crossings/collect.py status $$out $$rc 2>>build/crossings/logs/$*.log; then echo $$rc >$@; \
	else echo "CROSSING RUN ERROR $* (signoff sim exit $$rc)"; tail -5 build/crossings/logs/$*.log; exit 1; fi
