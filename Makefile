# meredecap build and verification

PYTHON ?= python3
CONFIG := signoff/meredecap.toml
CONFIGS := signoff/meredecap.toml signoff/cdac.toml signoff/decap.toml
RECORD := build/signoff/meredecap.sim.record/spec/record/tt

.PHONY: all record inputs test pytest signoff clean

all: record

include rtl/rtl.mk
include layout/layout.mk
include benches/crossings.mk
include benches/carries.mk
include flow/flow.mk
include model/model.mk

# 64-sample coherent record on transistors at typical, and the model on the same samples
record: logic
	rm -rf build/signoff/meredecap.sim.record
	signoff sim $(CONFIG) record --corner tt
	@test -s $(RECORD)/record_codes.txt || { echo "record: no codes were written" >&2; exit 1; }
	@grep -E "^(code_error_lsb|sndr_db|model_gap_db) = " $(RECORD)/command.log || { echo "record: no figures in the log" >&2; exit 1; }
	@echo "codes:"; tr '\n' ' ' < $(RECORD)/record_codes.txt; echo

inputs:
	$(PYTHON) scripts/make_inputs.py

pytest: logic synth
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any that fails fails the target
signoff: logic synth layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
