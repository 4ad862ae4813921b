# Crossings of the specification's ranges, each block's shortest bench once per crossing.
# Not part of CI. Results land in build/crossings/BENCH_CROSSING/ and the summary in
# build/crossings/summary.txt.

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS := slow_cold fast_hot_low ff_wcs_cold ff_wcs_hot ss_bcs_cold
CROSSINGS_BENCHES ?= switch dac_settling comparator comparator_noise loop capacitance

.PHONY: crossings

# signoff sim exits non-zero while a printed figure misses a row, so every run is kept
# and the summary shows what each printed
crossings:
	mkdir -p build/crossings
	rm -f build/crossings/summary.txt
	@for bench in $(CROSSINGS_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    rm -rf build/crossings/$${bench}_$${corner}; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner \
	      --out build/crossings/$${bench}_$${corner} > build/crossings/$${bench}_$${corner}.log 2>&1; \
	    status=$$?; \
	    line=$$(grep -m 1 "^$$bench $$corner:" build/crossings/$${bench}_$${corner}.log); \
	    test -n "$$line" || line="$$bench $$corner: no figures (exit $$status)"; \
	    echo "$$line" | tee -a build/crossings/summary.txt; \
	  done; \
	done
	@! grep -q "no figures" build/crossings/summary.txt
