# CAYDA: build everything from source, run the main job, run the tests.
#   make            netlists, synthesis, gate netlist to SPICE, then the tone at tt (the main job)
#   make test       the project's own tests, then `signoff run` on every configuration, whole:
#                   signoff/cayda.toml (the whole IP, kind models) and signoff/cayda_array.toml
#                   (the drawn array, kind analog)
#   make headroom   the node-voltage budget (.op) at all three corners
#   make ci-cost    after `make test`: every ngspice run's iterations, CPU and wall minutes, by bench
#   make draw-check after `make test`: the model's per-cell currents and SFDR against the ramp's
# One block's build rules live in mk/BLOCK.mk; this file only ties them together.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
B          := build

# Leaf cells drawn in xschem; each is netlisted to build/xschem/NAME.spice.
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

# The model's draw against the ramp's at each seed, from the last `make test`.
draw-check:
	tclsh tcl/draw_check.tcl $(B)/signoff/cayda

# Reads the run.log files that `make test` left; fails on a run with no rusage counts.
ci-cost:
	tclsh tcl/ci_cost.tcl $(B)/signoff/cayda $(B)/signoff/cayda_array

clean:
	rm -rf $(B) spec
