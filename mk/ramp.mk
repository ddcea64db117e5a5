# mk/ramp.mk: the ramp's tolerance study (doc/notes/ramp.md, section Tolerance study). Included
# by the Makefile.
#   make ramp-study   the ramp at tt under the configured [spice] options (signoff sim, mismatch
#                     samples 1 and 2: signoff runs no fewer than two), then sample 1's deck rerun
#                     under the first cut's options, lead-in and edges; tcl/ramp_levels.tcl compares
#                     the 256 settled levels (fails above 0.01 LSB) and prints each run's cost.
# Two ngspice runs at once, then one; the reference run is the long one (about 200,000 transient
# iterations). The table is left in build/ramp_study/table.md.

RAMP_STUDY    := $(B)/ramp_study
RAMP_REF_OPTS := reltol=1e-4 method=gear klu
RAMP_REF_LEAD := 10e-6
RAMP_REF_EDGE := 1e-9

.PHONY: ramp-study
ramp-study: netlists
	signoff sim signoff/cayda.toml ramp --corner tt --samples 2 --out $(RAMP_STUDY)/signoff
	tclsh tcl/ramp_levels.tcl rerun $(RAMP_STUDY)/signoff/spec/ramp/tt_sample_1 $(RAMP_STUDY)/ref \
	  "$(RAMP_REF_OPTS)" $(RAMP_REF_LEAD) $(RAMP_REF_EDGE)
	tclsh tcl/ramp_levels.tcl compare $(RAMP_STUDY)/ref $(RAMP_STUDY)/signoff/spec/ramp/tt_sample_1 \
	  > $(RAMP_STUDY)/table.md; rc=$$?; cat $(RAMP_STUDY)/table.md; exit $$rc
