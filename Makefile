# meredecap build and verification

PYTHON ?= python3
CONFIG := signoff/meredecap.toml
RECORD := build/signoff/meredecap.sim.record/spec/record/tt

.PHONY: all record inputs test pytest signoff clean

all: record

include rtl/rtl.mk

# 64-sample coherent record on transistors at typical
record: logic
	signoff sim $(CONFIG) record --corner tt
	@echo "codes:"; tr '\n' ' ' < $(RECORD)/record_codes.txt; echo

inputs:
	$(PYTHON) scripts/make_inputs.py

pytest: logic synth
	$(PYTHON) -m pytest -q tests

signoff: logic synth
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
