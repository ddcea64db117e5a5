# mk/layout.mk: the drawn array (included by the Makefile).
#   make layout       draws cayda_array with Magic from the common-centroid table into build/layout/
#                     (cayda_array.gds, the view that the sign-off checks read, and cayda_array.mag)
#   make layout-png   renders doc/cayda_array.png from that GDS (committed; layout/cayda_array_png.py)
# The layout is built, never committed. `make netlists` (and so `make` and `make test`) builds it.

LAYOUT_SCRIPT := layout/cayda_array.tcl
LAYOUT_GDS    := $(B)/layout/cayda_array.gds
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The script deletes the old views first and writes the GDS last, so a Tcl error leaves no GDS.
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) spice/cayda_cc_table.txt tcl/gen_array.tcl
	@mkdir -p $(B)/layout
	cd $(B)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$(LAYOUT_SCRIPT) </dev/null >magic.log 2>&1 \
	  || { cat $(B)/layout/magic.log >&2; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@; $(B)/layout/magic.log says:" >&2; cat $(B)/layout/magic.log >&2; exit 1; }
	@grep '^cayda_array:' $(B)/layout/magic.log

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/cayda_array_png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/cayda_array.png

GENERATED += $(LAYOUT_GDS)
