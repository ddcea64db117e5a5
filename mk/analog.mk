# mk/analog.mk: the analog core (cayda_src, cayda_steer, cayda_bias, cayda_load) and its benches.
# Included by the Makefile. The four leaf netlists are built by the Makefile's xschem rule, except
# cayda_steer, below.
#
# cayda_steer carries the parameter N (default 16). xschem 3.4.7 writes a symbol's template
# parameters on the .subckt line of a cell that it expands below another (cayda_bias's netlist
# reads ".subckt cayda_steer S GP GN VBO OUTP OUTN W  N=16"), but never on the top cell's own line
# (its spice netlister prints the name and pins only, with or without top_is_subckt). So this rule
# runs the same xschem command and then appends N=16 to the (commented) top .subckt line, which
# makes both definitions equal and lets "X1 S GP GN VBO OUTP OUTN W cayda_steer N=4" work.
$(B)/xschem/cayda_steer.spice: xschem/cayda_steer.sch $(wildcard xschem/*.sym)
	@mkdir -p $(B)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(B)/xschem -N cayda_steer.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for cayda_steer" >&2; exit 1; }
	sed -i -E '/^\*\*\.subckt cayda_steer /{/ N=/!s/$$/ N=16/}' $@
	@grep -q '^\*\*\.subckt cayda_steer S GP GN VBO OUTP OUTN W N=16$$' $@ || { echo "error: cayda_steer's .subckt line lacks N=16" >&2; exit 1; }

# The headroom budget (the review's R1): the op bench at the three corners, from the project's
# configuration. --schematic keeps device names, which the margins read (@m.<path>[vdsat]).
ANALOG_CORNERS := tt ss_cold ff_hot
.PHONY: headroom cell_y22
headroom: netlists
	@for c in $(ANALOG_CORNERS); do signoff sim signoff/cayda.toml op --corner $$c --schematic || exit 1; done

# One N = 16 cell's output admittance, term by term (the review's R6), at tt.
cell_y22: netlists
	signoff sim signoff/cayda.toml cell_y22 --corner tt --schematic

# cayda_bias's netlist carries its own copies of cayda_src and cayda_steer (xschem expands them
# below it): remake it when either changes, or the sign-off command finds a subcircuit "defined
# twice, in different ways".
$(B)/xschem/cayda_bias.spice: xschem/cayda_src.sch xschem/cayda_steer.sch

# Bench fixtures: a block that a bench needs around the block it judges, as a plain subcircuit
# that a deck can .include (xschem comments out its top cell's .subckt and .ends lines and ends
# the file with .end). The drawn array's own bench (benches/array_zout.sp, signoff/cayda_array.toml)
# takes VBP and VBO from the bias and its outputs' voltages from the load this way: schematic
# blocks around the extracted array, not cells of that configuration.
FIXTURES := $(B)/fixtures/cayda_bias.spice $(B)/fixtures/cayda_load.spice
$(B)/fixtures/%.spice: $(B)/xschem/%.spice
	@mkdir -p $(B)/fixtures
	sed -e '1i * $*: bench fixture made by mk/analog.mk from $< (the xschem netlist, top cell uncommented)' \
	    -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends$$' $@ || { echo "error: $@ has no .subckt $* ... .ends" >&2; exit 1; }

GENERATED += $(FIXTURES)
