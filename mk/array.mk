# Array assembly, generated from the common-centroid table.
#   make spice/cayda_array.spice   regenerate the committed assembly
#   make check-array               fail if the committed assembly differs from a fresh one

ARRAY_GEN   := tcl/gen_array.tcl
ARRAY_TABLE := spice/cayda_cc_table.txt
ARRAY_NET   := spice/cayda_array.spice

$(ARRAY_NET): $(ARRAY_TABLE) $(ARRAY_GEN)
	tclsh $(ARRAY_GEN) $(ARRAY_TABLE) $@

.PHONY: check-array
check-array:
	@mkdir -p $(B)/array
	tclsh $(ARRAY_GEN) $(ARRAY_TABLE) $(B)/array/cayda_array.spice
	@cmp -s $(B)/array/cayda_array.spice $(ARRAY_NET) || { \
	  echo "error: $(ARRAY_NET) differs from what $(ARRAY_GEN) makes of $(ARRAY_TABLE); run 'make $(ARRAY_NET)'" >&2; \
	  diff $(ARRAY_NET) $(B)/array/cayda_array.spice | head -20 >&2; exit 1; }
	@echo "check-array: $(ARRAY_NET) matches its table"

GENERATED += $(ARRAY_NET)
