# Gansa: build the logic, convert at typical, and run every test and the sign-off.

PYTHON ?= python3
CONFIG := signoff/gansa.toml
CONVERT_LOG := build/signoff/gansa.sim.convert/spec/convert/tt/run.log

.PHONY: all convert test test-python signoff clean

all: logic logic-routed

include rtl/logic.mk
include layout/layout.mk
include design/crossings.mk
include design/distortion.mk
include design/accuracy.mk
include design/cross_extract.mk
include design/transitions.mk
include design/supply.mk

convert: logic layout
	@echo "Converting ten DC inputs at tt on the transistors with the logic in d_cosim:"
	@echo "about 5 minutes of one core (the convert bench's 6.5 us of simulated time)."
	signoff sim $(CONFIG) convert --corner tt
	@grep '^frame' $(CONVERT_LOG)

# The flow behind the routed logic takes two minutes of one core, so the short tests run beside it.
test:
	$(MAKE) -j4 logic logic-routed layout test-python test-logic test-logic-model test-logic-cosim
	$(MAKE) signoff

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	sh tests/trim_faults.sh

signoff: logic logic-routed layout
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# DATASHEET
# Plots and the table of rows from a finished signoff run of the converter (make signoff).
DATASHEET_RUN ?= build/signoff/gansa/spec
DATASHEET_LABEL ?= Model, tt sample 1

.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET_RUN)/model/tt_sample_1 "$(DATASHEET_LABEL)" --out doc
	$(PYTHON) tools/datasheet_table.py $(DATASHEET_RUN)/values.csv signoff/gansa.limits.toml $(CONFIG)
