# SECOND EXTRACTION OF THE ARRAY

CROSS_BUILD := build/cross_extract
KPEX_VENV := build/kpex_venv
KPEX_BASE_PYTHON := /root/.pyenv/versions/3.12.1/bin/python
KPEX_NETLIST := $(CROSS_BUILD)/cdac_kpex_raw.spice

.PHONY: cross-extract

# KLayout-PEX runs on Python 3.12 only, so it gets a venv of its own, made once.
$(KPEX_VENV)/bin/kpex:
	$(KPEX_BASE_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex

# The 2.5D engine on one thread, with the MIMs left to the kit's model (--blackbox y).
# Its log holds the whole netlist, so it goes to a file and only its tail is shown on failure.
cross-extract: layout $(KPEX_VENV)/bin/kpex
	signoff extract signoff/cdac.toml cdac
	rm -rf $(CROSS_BUILD)/kpex $(KPEX_NETLIST)
	@mkdir -p $(CROSS_BUILD)
	$(KPEX_VENV)/bin/kpex extract --pdk sky130A --gds $(LAYOUT_BUILD)/cdac.gds --schematic cells/cdac.spice \
	  --cell cdac --2.5D --mode CC --blackbox y --threads 1 --out-dir $(CROSS_BUILD)/kpex \
	  --out-netlist $(KPEX_NETLIST) > $(CROSS_BUILD)/kpex.log 2>&1 || { tail -20 $(CROSS_BUILD)/kpex.log; exit 1; }
	@test -s $(KPEX_NETLIST) || { tail -20 $(CROSS_BUILD)/kpex.log; exit 1; }
	$(PYTHON) benches/cross_extract.py build/extracted/cdac.spice $(KPEX_NETLIST) --out $(CROSS_BUILD)
