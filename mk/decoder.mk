# Decoder: RTL -> Yosys (sky130_fd_sc_hd) -> gate netlist -> SPICE; fails over 60 cells or 700 FETs.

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
