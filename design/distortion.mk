# TRACKING DISTORTION

DISTORTION_CONFIG := design/distortion.toml
DISTORTION_BUILD := build/distortion

.PHONY: distortion distortion-swaps

distortion:
	signoff sim $(DISTORTION_CONFIG) tracking --corner slow,tt -j 2 --out $(DISTORTION_BUILD)
	@echo "$(DISTORTION_BUILD)/spec: table.md, values.csv and a run folder a corner"

# Each swap puts one ideal part in place of a suspect, at slow alone.
distortion-swaps:
	signoff sim $(DISTORTION_CONFIG) tracking --corner slow --at swap=1,2,3,4 -j 2 \
	  --out $(DISTORTION_BUILD)_swaps
	signoff sim $(DISTORTION_CONFIG) tracking --corner slow --at track_fall=10p \
	  --out $(DISTORTION_BUILD)_edge
	@echo "$(DISTORTION_BUILD)_swaps/spec and $(DISTORTION_BUILD)_edge/spec: a run folder a swap"
