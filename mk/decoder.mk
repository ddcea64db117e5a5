# mk/decoder.mk: the decoder, RTL -> Yosys (sky130_fd_sc_hd) -> gate netlist -> SPICE.
# Included by the Makefile. The gate netlist and its SPICE are built, never committed.
# The build prints the cell and transistor counts and fails over the budget (60 cells, 700 transistors).

DEC_RTL   := rtl/cayda_decoder.sv
DEC_SYN   := rtl/synth.tcl
DEC_CONV  := tcl/gates2spice.tcl
DEC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

$(B)/rtl/cayda_decoder.v: $(DEC_RTL) $(DEC_SYN)
	@mkdir -p $(B)/rtl
	TMPDIR=/tmp yosys -q -l $(B)/rtl/synth.log -c $(DEC_SYN)
	@test -s $@ || { echo "error: yosys wrote no gate netlist" >&2; exit 1; }

$(B)/rtl/cayda_decoder.spice: $(B)/rtl/cayda_decoder.v $(DEC_CONV)
	tclsh $(DEC_CONV) -lib $(DEC_CELLS) -maxcells 60 -maxfets 700 $< $@

GENERATED += $(B)/rtl/cayda_decoder.spice
