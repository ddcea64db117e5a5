# Drawn array.
#   make layout       cayda_array in Magic into build/layout/ (GDS and .mag)
#   make layout-png   doc/cayda_array.png from that GDS

LAYOUT_SCRIPT := layout/cayda_array.tcl
LAYOUT_GDS    := $(B)/layout/cayda_array.gds
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the script writes the GDS last: a Tcl error leaves none
$(LAYOUT_GDS): $(LAYOUT_SCRIPT) spice/cayda_cc_table.txt tcl/gen_array.tcl xschem/cayda_steer.sym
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
