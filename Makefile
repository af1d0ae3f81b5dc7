PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
CELLS := bias lnta lo_core bbfilter tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := signoff/kislo.toml signoff/core.toml

.PHONY: all netlists rtl function check tests signoff values supply-split supply-mismatch crossed reference results clean

all: netlists rtl function

netlists: $(NETLISTS) build/seq/kislo_seq.spice

# xschem can exit 0 without a netlist, so the result is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set netlist_dir build/netlist; set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@

rtl: build/rtl/kislo_seq.vvp

# the kit's cell models carry specify blocks that icarus only half supports
build/rtl/kislo_seq.vvp: rtl/kislo_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -gno-specify -s kislo_seq -o $@ $< $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

# the sequencer as the kit's cells, for the chain benches to simulate as transistors
build/seq/kislo_seq.blif: rtl/kislo_seq.sv tools/seq_synth.tcl
	@mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c tools/seq_synth.tcl -- $@

build/seq/kislo_seq.spice: build/seq/kislo_seq.blif tools/seq_spice.tcl
	tclsh tools/seq_spice.tcl $< $@

function: netlists rtl
	signoff sim signoff/kislo.toml wakeup --corner typ

check: tests signoff values

tests:
	tclsh tests/all.tcl

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# kind models checks no corner, condition or sample of a row, so the run's values are read here
values:
	tclsh tools/values_check.tcl signoff/kislo.limits.toml signoff/kislo.toml signoff/pending build/signoff/kislo/spec/values.csv

# lo_core alone on the rippled supply, at the two extreme corners
supply-split: netlists
	signoff sim signoff/kislo.toml supply_split --corner slow_cold,fast_hot --samples 0

# thirty mismatch samples at the two extreme corners, outside CI, each recorded
# in doc/supply_mismatch.rst
supply-mismatch: netlists
	@mkdir -p build && git describe --always --dirty > build/supply_mismatch.commit
	-signoff sim signoff/kislo.toml supply --corner slow_cold,fast_hot --samples 30
	tclsh tools/supply_table.tcl build/signoff/kislo.sim.supply/spec/supply build/supply_mismatch.commit 30 slow_cold fast_hot > build/supply_mismatch.rst
	mv build/supply_mismatch.rst doc/supply_mismatch.rst

# each block's shortest bench where the ranges cross, outside CI, recorded in
# doc/crossed_corners.rst; stability does not depend on the lo frequency
CROSSINGS := ss_cold,ff_low_hot,ss_bcs_hot,ff_wcs_cold
BAND_EDGES := typ_925,typ_960,fast_hot_925,fast_hot_960
crossed: netlists
	@mkdir -p build && git describe --always --dirty > build/crossed.commit
	-signoff sim signoff/crossed.toml stability --corner $(CROSSINGS) --samples 0
	-signoff sim signoff/crossed.toml phases --corner $(CROSSINGS),$(BAND_EDGES) --samples 0
	-signoff sim signoff/crossed.toml noise --corner $(CROSSINGS),$(BAND_EDGES) --samples 0
	-signoff sim signoff/crossed.toml conversion --corner $(CROSSINGS),$(BAND_EDGES) --samples 0
	tclsh tools/crossed_table.tcl signoff/crossed.toml build/crossed.commit stability phases noise conversion > build/crossed_corners.rst
	mv build/crossed_corners.rst doc/crossed_corners.rst

# a bench again with gear and reltol = 1e-4, against the last signoff sim of it
BENCH ?= conversion
CORNER ?= typ
JOBS ?= 3
reference:
	tclsh tools/reference.tcl $(BENCH) $(CORNER) $(JOBS)

clean:
	rm -rf build spec

# datasheet tables from the last sign-off run
results:
	@tclsh tools/results.tcl signoff/kislo.limits.toml build/signoff/kislo/spec/values.csv
	@echo
	@tclsh tools/results.tcl signoff/core.limits.toml build/signoff/core/spec/values.csv
	@echo
	@tclsh tools/figures.tcl build/signoff/kislo/spec build/signoff/core/spec
	@echo
	@tclsh tools/bench_times.tcl build/signoff/kislo/spec
