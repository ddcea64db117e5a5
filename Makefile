# CAYDA top-level build; each block's rules are in mk/BLOCK.mk.
#   make            netlists, then the tone at tt
#   make test       tcltest suite, then `signoff run` on both configurations
#   make headroom   .op node voltages at the three corners
#   make ci-cost    after `make test`: ngspice cost by bench
#   make draw-check after `make test`: model draw against the ramp

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
B          := build

# xschem leaf cells
CELLS      := cayda_src cayda_steer cayda_bias cayda_latch cayda_load
CELL_NETS  := $(CELLS:%=$(B)/xschem/%.spice)

.PHONY: all netlists main test headroom ci-cost draw-check clean
all: netlists main

$(B)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(B)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(B)/xschem -N $*.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }

include $(wildcard mk/*.mk)

netlists: $(CELL_NETS) $(GENERATED)

main: netlists
	signoff sim signoff/cayda.toml tone --corner tt

test: netlists layout
	tclsh tests/all.tcl
	@echo "Open items, every row of signoff/pending (the sign-off command prints only the rows under a failure):"
	@grep -v '^#' signoff/pending | grep . || echo "(none)"
	signoff run signoff/cayda.toml
	tclsh tcl/draw_check.tcl $(B)/signoff/cayda
	signoff run signoff/cayda_array.toml

draw-check:
	tclsh tcl/draw_check.tcl $(B)/signoff/cayda

ci-cost:
	tclsh tcl/ci_cost.tcl $(B)/signoff/cayda $(B)/signoff/cayda_array

clean:
	rm -rf $(B) spec
