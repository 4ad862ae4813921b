# meredecap build and verification

PYTHON ?= python3
CONFIG := signoff/meredecap.toml
CONFIGS := signoff/meredecap.toml signoff/cdac.toml signoff/decap.toml
RECORD := build/signoff/meredecap.sim.record/spec/record/tt

# Python environment
# The packages go into a virtual environment under build/, so that a distribution Python whose
# packages are managed by apt works too. Its bin comes first on PATH for every recipe, because
# the benches run the python3 they find there. pip keeps nothing under HOME.
VENV := $(CURDIR)/build/venv
VENV_READY := $(VENV)/.installed
# psutil only quiets the kit's PCell library, which warns on every cell without it
PYTHON_PACKAGES := numpy scipy pytest klayout psutil
OUTER_PATH := $(subst $(VENV)/bin:,,$(PATH))
BASE_PYTHON := $(shell PATH='$(OUTER_PATH)' command -v python3)
export PATH := $(VENV)/bin:$(OUTER_PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all record records inputs test pytest signoff clean venv

all: record

include rtl/rtl.mk
include layout/layout.mk
include benches/crossings.mk
include benches/carries.mk
include flow/flow.mk
include model/model.mk

venv: $(VENV_READY)

$(VENV_READY):
	@test -n "$(BASE_PYTHON)" || { echo "venv: no python3 on PATH" >&2; exit 1; }
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet $(PYTHON_PACKAGES)
	touch $@

# every target that runs Python waits for the environment
record records carries $(CARRIES_LINES) inputs pytest signoff flow flow_reports logic_smoke logic_bench kit_rules layout_png \
model_plan sndr_vs_ro model_breakdown model_spectrum nc_nd_search $(CROSSINGS_LINES) \
$(LAYOUT_DIR)/cdac.gds $(LAYOUT_DIR)/decap.gds: | $(VENV_READY)

# 64-sample coherent record on transistors at typical, and the model on the same samples
record: logic layout
	rm -rf build/signoff/meredecap.sim.record
	signoff sim $(CONFIG) record --corner tt
	@test -s $(RECORD)/record_codes.txt || { echo "record: no codes were written" >&2; exit 1; }
	@grep -E "^(code_error_lsb|sndr_db|model_gap_db) = " $(RECORD)/command.log || { echo "record: no figures in the log" >&2; exit 1; }
	@echo "codes:"; tr '\n' ' ' < $(RECORD)/record_codes.txt; echo

# The record at every corner, outside CI, with the model's gap at each. signoff sim exits non-zero
# where a row at that corner is missed, so the table judges each corner by its printed figures.
RECORD_CORNERS := tt ss_cold ff_cold ff_hot

records: logic layout
	rm -rf build/records
	-for corner in $(RECORD_CORNERS); do \
	  signoff sim $(CONFIG) record --corner $$corner --samples 0 --out build/records/$$corner; \
	done
	python3 scripts/records.py $(foreach corner,$(RECORD_CORNERS),$(corner)=build/records/$(corner))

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
