# SETTINGS

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3

LAYOUT_BUILD := build/gds
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

# ARRAY GDS
# Always redrawn: it takes a second, and a patched script must never meet a stale GDS.
# Magic waits at its prompt after a script error, so stdin is closed and the GDS checked.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/cdac.gds
	$(MAGIC_BATCH) layout/cdac.tcl < /dev/null > $(LAYOUT_BUILD)/cdac.log 2>&1
	@test -s $(LAYOUT_BUILD)/cdac.gds || { tail -20 $(LAYOUT_BUILD)/cdac.log; exit 1; }

# PICTURE FOR THE DOCUMENTS
layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_BUILD)/cdac.gds doc/cdac_layout.png
