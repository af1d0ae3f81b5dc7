PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
CELLS := bias lnta lo_core bbfilter tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl function check tests signoff results clean

all: netlists rtl function

netlists: $(NETLISTS)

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

function: netlists rtl
	signoff sim signoff/kislo.toml wakeup --corner typ

check: tests signoff

tests:
	tclsh tests/all.tcl

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build spec

# datasheet tables from the last sign-off run
results:
	@tclsh tools/results.tcl signoff/kislo.limits.toml build/signoff/kislo/spec/values.csv
	@echo
	@tclsh tools/figures.tcl build/signoff/kislo/spec
	@echo
	@tclsh tools/bench_times.tcl build/signoff/kislo/spec
