# Ramp tolerance study: sample 1 of the ramp at tt against a tight-tolerance rerun of its deck.
#   make ramp-study   build/ramp_study/table.md; fails if a settled level moves over 0.01 LSB
# signoff runs no fewer than two samples. The reference run is long: ~200,000 transient iterations.

RAMP_STUDY    := $(B)/ramp_study
# reference: tight tolerances, long lead-in, 1 ns edges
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
