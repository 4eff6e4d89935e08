# CROSSINGS OF THE RANGES

CROSSINGS_CONFIG := design/crossings.toml
CROSSINGS_CORNERS := ff_hot_low,ff_high_rc,ss_low_rc
CROSSINGS_RANGES := tt,slow,fast
CROSSINGS_BUILD := build/crossings
CROSSINGS_BENCHES := comparator dac_settling sampler headroom startup

.PHONY: crossings

# Every run goes ahead when one fails, so that a missed row is recorded with the rest,
# and the target fails at the end.
crossings: logic
	@status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS_CORNERS) -j 2 \
	    --out $(CROSSINGS_BUILD)/$$bench || status=1; \
	done; \
	signoff sim $(CROSSINGS_CONFIG) headroom --corner $(CROSSINGS_CORNERS),$(CROSSINGS_RANGES) \
	  --at temp=-40,27,85 -j 2 --out $(CROSSINGS_BUILD)/headroom_temperatures || status=1; \
	signoff sim $(CROSSINGS_CONFIG) convert --corner $(CROSSINGS_CORNERS) -j 2 \
	  --out $(CROSSINGS_BUILD)/convert || status=1; \
	for folder in $(CROSSINGS_BENCHES) headroom_temperatures convert; do \
	  echo "$(CROSSINGS_BUILD)/$$folder/spec: table.md, values.csv and a run folder a corner"; \
	done; \
	exit $$status
