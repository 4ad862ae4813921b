# Crossings of the specification's ranges, each block's shortest bench once per crossing.
# Not part of CI. Each run lands in build/crossings/BENCH_CROSSING/, its first result line in
# build/crossings/BENCH_CROSSING.line, and the summary in build/crossings/summary.txt.
# The runs are independent, so `make -j4 crossings` runs four at a time.

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := slow_cold fast_hot_low ff_wcs_cold ff_wcs_hot ss_bcs_cold
CROSSINGS_BENCHES ?= switch dac_settling dac_steps comparator comparator_noise loop capacitance
CROSSINGS_LINES := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)_$(corner).line))

.PHONY: crossings

# signoff sim exits non-zero while a printed figure misses a row, so every run is kept
# and the summary shows what each printed; a run that printed nothing fails the target
crossings: $(CROSSINGS_LINES)
	cat $(CROSSINGS_LINES) > build/crossings/summary.txt
	@cat build/crossings/summary.txt
	@! grep -q "no figures" build/crossings/summary.txt

build/crossings/%.line: layout
	@mkdir -p build/crossings
	@stem=$*; bench=$$(echo $$stem | sed -E 's/_(slow_cold|fast_hot_low|ff_wcs_cold|ff_wcs_hot|ss_bcs_cold)$$//'); \
	corner=$${stem#$${bench}_}; \
	rm -rf build/crossings/$*; \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	status=$$?; \
	line=$$(grep -m 1 "^$$bench $$corner:" build/crossings/$*.log); \
	test -n "$$line" || line="$$bench $$corner: no figures (exit $$status)"; \
	echo "$$line" > $@
