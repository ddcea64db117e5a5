# Corner crossings: each block's shortest bench at six crossings of process, supply, temperature
# and passives. Not part of CI.
#   make crossings   30 runs, three at once, into build/crossings/table.md; exits 1 on a miss

CROSSINGS := $(B)/crossings

.PHONY: crossings
crossings: netlists layout
	rm -rf $(CROSSINGS)
	tclsh tcl/crossings.tcl config signoff/cayda.toml $(CROSSINGS)
	signoff validate $(CROSSINGS)/crossings.toml
	set -o pipefail; tclsh tcl/crossings.tcl runs | xargs -P 3 -L 1 tclsh tcl/crossings.tcl run $(CROSSINGS); \
	  rc=$$?; tclsh tcl/crossings.tcl table $(CROSSINGS) || exit 1; exit $$rc
