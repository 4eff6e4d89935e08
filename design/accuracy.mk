# SIMULATION ACCURACY
# Each bench whose figure is in millivolts or fractions of an LSB runs at the tolerance set
# in its deck and at a tenth of it, at the corner where its margin is least. A tolerance is
# kept where the tenth moves every row by less than a tenth of its margin.

ACCURACY_BUILD := build/accuracy

# bench, corner, the deck that sets its tolerance, the parameter that holds it, and samples
# for the rows that have them. The model's block decks have a parameter of their own, because
# the agreement bench runs them beside its converter deck.
ACCURACY_RUNS := dac_settling:tt:benches/dac_settling.cir:reltol:0 \
                 window:slow:benches/window.sp:reltol:0 \
                 convert:fast:benches/convert.sp:reltol:0 \
                 overrange:fast:benches/overrange.sp:reltol:0 \
                 agreement:fast:benches/agreement.cir:reltol:0 \
                 seam:slow:benches/seam.cir:reltol:0 \
                 trim:fast:benches/trim_frontend.cir:reltol:2 \
                 model:fast:benches/model_frontend.cir:block_reltol:2

.PHONY: accuracy

# Every run goes ahead when one fails, so that the table holds them all.
accuracy: logic layout logic-routed
	@status=0; folders=""; \
	for run in $(ACCURACY_RUNS); do \
	  set -- $$(echo $$run | tr : ' '); \
	  tolerance=$$(sed -n "s/^\.param $$4 = //p" $$3); \
	  [ -n "$$tolerance" ] || { echo "$$3 sets no $$4"; exit 1; }; \
	  tenth=$$(python3 -c "print(f'{$$tolerance / 10:g}')"); \
	  samples=""; [ "$$5" = 0 ] || samples="--samples $$5"; \
	  signoff sim $(CONFIG) $$1 --corner $$2 $$samples --at $$4=$$tolerance,$$tenth -j 2 \
	    --out $(ACCURACY_BUILD)/$$1 || status=1; \
	  folders="$$folders $(ACCURACY_BUILD)/$$1"; \
	done; \
	python3 tools/accuracy_table.py $$folders > $(ACCURACY_BUILD)/table.md || status=1; \
	cat $(ACCURACY_BUILD)/table.md; \
	exit $$status
