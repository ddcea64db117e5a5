# Analog core netlists, fixtures and benches.

# Workaround: xschem 3.4.7 writes the symbol's parameters (N=16 wc=... lc=... lk=...) on
# cayda_steer's .subckt line when it expands the cell below another (cayda_bias), never on the top
# cell's own line. Append them here from the symbol's template so both definitions match and
# "X1 ... cayda_steer N=4" works.
STEER_PARAMS = $(shell sed -n 's/^template="name=x1 \(.*\)"$$/\1/p' xschem/cayda_steer.sym)
$(B)/xschem/cayda_steer.spice: xschem/cayda_steer.sch $(wildcard xschem/*.sym)
	@mkdir -p $(B)/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(B)/xschem -N cayda_steer.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for cayda_steer" >&2; exit 1; }
	@test -n "$(STEER_PARAMS)" || { echo "error: no template parameters in xschem/cayda_steer.sym" >&2; exit 1; }
	sed -i -E '/^\*\*\.subckt cayda_steer /{/ N=/!s/$$/ $(STEER_PARAMS)/}' $@
	@grep -q '^\*\*\.subckt cayda_steer S GP GN VBO OUTP OUTN W VBK VDD $(STEER_PARAMS)$$' $@ || { echo "error: cayda_steer's .subckt line lacks $(STEER_PARAMS)" >&2; exit 1; }

# --schematic keeps the device names that the margins read (@m.<path>[vdsat])
ANALOG_CORNERS := tt ss_cold ff_hot
.PHONY: headroom cell_y22
headroom: netlists
	@for c in $(ANALOG_CORNERS); do signoff sim signoff/cayda.toml op --corner $$c --schematic || exit 1; done

cell_y22: netlists
	signoff sim signoff/cayda.toml cell_y22 --corner tt --schematic

# cayda_bias's netlist carries its own copies of cayda_src and cayda_steer: remake it when either
# changes, or signoff finds a subcircuit "defined twice, in different ways".
$(B)/xschem/cayda_bias.spice: xschem/cayda_src.sch xschem/cayda_steer.sch

# Bench fixtures: a schematic block as a plain subcircuit that a deck can .include (xschem
# comments out the top cell's .subckt and .ends and ends the file with .end).
FIXTURES := $(B)/fixtures/cayda_bias.spice $(B)/fixtures/cayda_load.spice
$(B)/fixtures/%.spice: $(B)/xschem/%.spice
	@mkdir -p $(B)/fixtures
	sed -e '1i * $*: bench fixture made by mk/analog.mk from $< (the xschem netlist, top cell uncommented)' \
	    -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends$$' $@ || { echo "error: $@ has no .subckt $* ... .ends" >&2; exit 1; }

GENERATED += $(FIXTURES)
