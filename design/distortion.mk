# TRACKING DISTORTION

DISTORTION_CONFIG := design/distortion.toml
DISTORTION_BUILD := build/distortion

.PHONY: distortion distortion-swaps distortion-sine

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

# Noise-free SNDR near Nyquist at slow: the whole converter on transistors (about 45
# minutes of one core) and the model with the same corner's parameters.
distortion-sine:
	signoff sim $(DISTORTION_CONFIG) sine model_noise_free --corner slow -j 2 \
	  --out $(DISTORTION_BUILD)_sine
	@echo "$(DISTORTION_BUILD)_sine/spec: sndr_db of the transistors and sndr_noise_free_db of the model"
