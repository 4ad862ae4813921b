# real-number model of the converter: image, ideal-parts check, SNDR against Ro

MODEL_BUILD   := build/model
MODEL_IMAGE   := $(MODEL_BUILD)/meredecap_model.vvp
MODEL_SOURCES := model/model_parameters.sv model/dac_model.sv model/comparator_model.sv \
                 model/loop_model.sv model/meredecap_model.sv rtl/sar_logic.sv
MODEL_CONFIG  ?= signoff/meredecap.toml
MODEL_CORNERS := tt ss_cold ff_cold ff_hot
# matplotlib draws the figure; the CI environment does not install it
MODEL_PYTHON  ?= python3

.PHONY: model model_plan sndr_vs_ro model_breakdown model_spectrum nc_nd_search

model: $(MODEL_IMAGE)

$(MODEL_IMAGE): $(MODEL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s meredecap_model -o $@ $(MODEL_SOURCES)

# the plan's charge-balance table, rerun with ideal parts
model_plan: $(MODEL_IMAGE)
	python3 scripts/model_sweep.py --work $(MODEL_BUILD)/plan plan

# The model bench runs once at each corner without mismatch samples, then the sweep takes the
# parameters of the corner with the lowest relaxed SNDR. signoff sim exits non-zero when a row is
# missed, so each corner is judged by the figure that its run printed.
sndr_vs_ro: $(MODEL_IMAGE) layout logic
	rm -rf $(MODEL_BUILD)/corners
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(MODEL_CONFIG) model --corner $$corner --samples 0 \
	    --out $(MODEL_BUILD)/corners/$$corner; \
	  grep -q '^sndr_relaxed_db = ' $(MODEL_BUILD)/corners/$$corner/spec/model/$$corner/command.log \
	    || { echo "sndr_vs_ro: no model figures at $$corner" >&2; exit 1; }; \
	done
	$(MODEL_PYTHON) scripts/model_sweep.py --work $(MODEL_BUILD)/sweep ro \
	  $(foreach corner,$(MODEL_CORNERS),$(MODEL_BUILD)/corners/$(corner)/spec/model/$(corner)) \
	  --table doc/sndr_vs_ro.csv --figure doc/sndr_vs_ro.png

# the transistor record at tt against the model, one term made ideal at a time
RECORD_RUN ?= build/signoff/meredecap.sim.record/spec/record/tt

model_breakdown: $(MODEL_IMAGE)
	python3 scripts/model_breakdown.py $(RECORD_RUN) $(RECORD_RUN)/model/record.params \
	  --work $(MODEL_BUILD)/breakdown

# spectrum of the relaxed record at the worst corner of the last sndr_vs_ro run, for the datasheet
SPECTRUM_CORNER ?= ss_cold

model_spectrum:
	$(MODEL_PYTHON) scripts/model_spectrum.py $(MODEL_BUILD)/corners/$(SPECTRUM_CORNER)/spec/model/$(SPECTRUM_CORNER) \
	  --corner $(SPECTRUM_CORNER) --figure doc/model_spectrum.png

# Nc and Nd with the best SNDR at each Ro of the sweep, among those that end every conversion
# before the rising CLK edge at ss_cold; takes the corner runs of the last sndr_vs_ro
SEARCH_JOBS ?= 4

# the script compiles the model in its own work folder
nc_nd_search:
	python3 scripts/model_search.py $(foreach corner,$(MODEL_CORNERS),$(MODEL_BUILD)/corners/$(corner)/spec/model/$(corner)) \
	  --work $(MODEL_BUILD)/search --table doc/nc_nd_search.csv --jobs $(SEARCH_JOBS)
