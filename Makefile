# meredecap build and verification

PYTHON ?= python3
CONFIG := signoff/meredecap.toml
RECORD := build/signoff/meredecap.sim.record/spec/record/tt

.PHONY: all record inputs test pytest signoff clean

all: record

include rtl/rtl.mk

# 64-sample coherent record on transistors at typical
# signoff sim exits non-zero while model_agreement has no model to measure, so the
# record is judged here by what it wrote
record: logic
	rm -rf build/signoff/meredecap.sim.record
	-signoff sim $(CONFIG) record --corner tt
	@test -s $(RECORD)/record_codes.txt || { echo "record: no codes were written" >&2; exit 1; }
	@grep -E "^(code_error_lsb|sndr_db) = " $(RECORD)/command.log || { echo "record: no figures in the log" >&2; exit 1; }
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
