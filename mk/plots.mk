# mk/plots.mk: the datasheet (doc/datasheet.md) and its plots, from a sign-off run's own outputs.
# Included by the Makefile.
#   make plots      doc/cayda_dnl_inl.png, doc/cayda_step.png, doc/cayda_spectrum.png from the
#                   ramp's and the step's wave.dat at tt and the model's tone (tcl/plots.tcl)
#   make datasheet  the plots, then doc/datasheet.md from doc/datasheet.in.md and the values.csv
#                   of both configurations' runs (tcl/datasheet.tcl)
# Both read a finished `signoff run` (make test leaves them in build/signoff/): RUN is the run of
# signoff/cayda.toml, ARRAY_RUN the run of signoff/cayda_array.toml, RUN_NAME the name that the
# datasheet and the plots give the run, e.g.
#   make datasheet RUN_NAME="CI on a clean clone of 1234abc, 2026-12-25"
# PLOTS_ARGS and DATASHEET_ARGS pass more options (tclsh tcl/plots.tcl and tcl/datasheet.tcl
# describe them), e.g. PLOTS_ARGS="-ramp build/signoff/cayda.sim.ramp" for one bench's
# `signoff sim` folder. Nothing is simulated here; gnuplot (Debian: gnuplot-nox) draws the plots.
# The PNGs and doc/datasheet.md are committed with their generators; build/plots/ is not.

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
