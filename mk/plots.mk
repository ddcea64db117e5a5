# Datasheet and plots from a finished `signoff run` of each configuration; nothing is simulated.
#   make plots      the DNL/INL, step, spectrum and power-down PNGs in doc/
#   make datasheet  the plots, then doc/datasheet.md
#   make datasheet RUN_NAME="CI on a clean clone of 1234abc, 2026-12-25"
# PLOTS_ARGS and DATASHEET_ARGS pass more options to tcl/plots.tcl and tcl/datasheet.tcl.

RUN            ?= $(B)/signoff/cayda
ARRAY_RUN      ?= $(B)/signoff/cayda_array
RUN_NAME       ?= $(RUN)
PLOTS_WORK     := $(B)/plots
PLOTS_ARGS     ?=
DATASHEET_ARGS ?=

.PHONY: plots datasheet
plots:
	tclsh tcl/plots.tcl -run $(RUN) -run-name "$(RUN_NAME)" -work $(PLOTS_WORK) -out doc \
	  $(PLOTS_ARGS) all

datasheet: plots
	tclsh tcl/datasheet.tcl -run $(RUN) -run $(ARRAY_RUN) -run-name "$(RUN_NAME)" \
	  -plots $(PLOTS_WORK) -out doc/datasheet.md $(DATASHEET_ARGS)
