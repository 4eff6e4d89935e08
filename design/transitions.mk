# TRANSITION LEVELS

TRANSITIONS_CONFIG := design/transitions.toml
TRANSITIONS_BUILD := build/transitions/run

.PHONY: transitions same-die

# Each row runs at its own corners and samples: tt, slow and fast without mismatch, tt and
# slow with two samples each, the fewest that signoff takes. Each run shares its
# transients among four ngspice processes.
transitions: logic layout
	signoff sim $(TRANSITIONS_CONFIG) transitions -j 2 --out $(TRANSITIONS_BUILD)
	@echo "$(TRANSITIONS_BUILD)/spec: table.md, values.csv and a run folder a corner and sample"

# The trim search's untrimmed offset against the model's threshold at tt, two samples.
same-die: logic layout
	signoff sim $(TRANSITIONS_CONFIG) same_die -j 2 --out build/transitions/same_die
	@echo "build/transitions/same_die/spec: table.md, values.csv and a run folder a sample"

# FRONT END MEMORY

MEMORY_BUILD := build/memory

.PHONY: memory

# Seven converter transients a corner, four side by side: about 15 minutes of wall time on
# eight cores at slow and fast.
memory: logic layout
	signoff sim $(TRANSITIONS_CONFIG) memory --corner slow,fast -j 2 --out $(MEMORY_BUILD)
	@echo "$(MEMORY_BUILD)/spec: table.md, values.csv and a run folder a corner"
