# SAR ADC macro: build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all rtl netlist layout extract test test-measure test-logic test-layout test-loads signoff converter-cm crossings preamp-mismatch clean

all: rtl netlist layout extract

rtl:
	$(MAKE) -f rtl/Makefile rtl

netlist:
	$(MAKE) -f rtl/Makefile netlist

test: all test-measure test-logic test-layout test-loads signoff

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py analog/comparator.spice
	$(KLAYOUT_PYTHON) layout/comparator.py $@

# Magic's extraction of the comparator by signoff, with the fingers of each
# schematic transistor gathered into one, so that each draws the kit's
# mismatch once as in the schematic; the macro's rows run this netlist.
extract: build/extracted/comparator_fingers.spice

build/extracted/comparator_fingers.spice: build/layout/comparator.gds analog/comparator.spice scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/comparator.toml comparator
	$(PYTHON) scripts/merge_fingers.py build/extracted/comparator.spice analog/comparator.spice comparator $@

# rules.py exits 1 on any LU.b or wide-metal violation, 2 on a missing or unreadable GDS
test-layout: layout
	$(PYTHON) layout/rules.py build/layout/comparator.gds

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic: rtl
	bash tests/test_logic.sh

# Preamplifier loads against the specification's W2 = 0.8 W1. A miss listed
# in signoff/pending as load_ratio prints LOADS MISS and passes.
test-loads:
	$(PYTHON) scripts/load_ratio.py analog/comparator.spice --pending signoff/pending

# SIGNOFF FAIL exits 1 and stops make; SIGNOFF OPEN lists what stands in signoff/pending
signoff: all
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run signoff/sar_adc.toml

# Twelve codes at tt with the input common mode 25 mV above VCM, outside CI
converter-cm: all
	$(SIGNOFF) sim signoff/sar_adc.toml converter --corner tt --at cm_offset=0.025 --out build/sim/converter_cm

# Block benches at the crossings of the supply, temperature and passive ranges, outside CI
crossings: all
	$(SIGNOFF) sim benches/crossings.toml sampling latch preamp --corner ss_cold_high,ff_hot_low,tt_wcs,tt_bcs --out build/sim/crossings

# Preamplifier time constant and residue over the offset row's 16 samples at
# ss_cold, each at its own trimmed code, outside CI. signoff sim exits 1 when a
# sample misses a row, so make goes on to the table, which fails on a missing
# or unreadable run.
SIM_JOBS ?= 2

preamp-mismatch:
	-$(SIGNOFF) sim benches/preamp_mismatch.toml preamp_mismatch --samples 16 -j $(SIM_JOBS) --out build/sim/preamp_mismatch
	$(PYTHON) benches/preamp_mismatch.py table build/sim/preamp_mismatch/spec/preamp_mismatch build/sim/preamp_mismatch/table.md 16

clean:
	rm -rf build
