# SUPPLY BY BLOCK

SUPPLY_CONFIG := design/supply.toml
SUPPLY_BUILD := build/supply

.PHONY: supply-blocks

# The supply bench's frame with every block on its own ammeter: about 7 minutes of one core.
supply-blocks: logic layout
	signoff sim $(SUPPLY_CONFIG) supply_blocks --corner tt --out $(SUPPLY_BUILD)
	@grep '_ua = ' $(SUPPLY_BUILD)/spec/supply_blocks/tt/run.log
