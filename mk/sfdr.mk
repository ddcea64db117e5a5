# mk/sfdr.mk: the continuous-time spectrum at tt, a recorded run outside CI. Included by the
# Makefile.
#   make sfdr-transistor   the whole IP over the 1024-sample tone (bench sfdr_tr, the array
#                          extracted; about an hour on one core), then make sfdr-model
#   make sfdr-model        the model bench at tt for the model's parameters (about 4 minutes), the
#                          model over the same record, and the record again from both sides
#   make sfdr-study        the TMAX comparison over a 128-sample record (three runs of the deck)
#   make sfdr-plots        doc/cayda_sfdr_transistor.png and doc/cayda_sfdr_model.png from the last
#                          runs of both sides (gnuplot; committed with their generator)
# Each runs one ngspice at a time. Everything is left in build/sfdr_transistor/: tr/ and model/
# (the sign-off command's folders), model_cont/ (the model's wave), tr.txt, model.txt and the
# record, sfdr_record.txt.

SFDR_GEN := tclsh tcl/sfdr_transistor.tcl

.PHONY: sfdr-transistor sfdr-model sfdr-study sfdr-plots
sfdr-transistor: netlists
	$(SFDR_GEN) transistor
	$(MAKE) sfdr-model

sfdr-model: netlists
	$(SFDR_GEN) model
	$(SFDR_GEN) record

sfdr-study: netlists
	$(SFDR_GEN) study

sfdr-plots:
	$(SFDR_GEN) plots
