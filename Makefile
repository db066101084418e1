# SAR ADC macro: build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all rtl netlist test test-measure test-logic signoff clean

all: rtl netlist

rtl:
	$(MAKE) -f rtl/Makefile rtl

netlist:
	$(MAKE) -f rtl/Makefile netlist

test: all test-measure test-logic signoff

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic: rtl
	bash tests/test_logic.sh

# SIGNOFF FAIL exits 1 and stops make; SIGNOFF OPEN lists what stands in signoff/pending
signoff: all
	$(SIGNOFF) run signoff/sar_adc.toml

clean:
	rm -rf build
