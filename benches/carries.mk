# Inputs 0.05 LSB either side of 15 code boundaries on the whole converter, at the four corners.
# Not part of CI. Each run lands in build/carries/CORNER/, its figures and codes in
# build/carries/CORNER.line, and the summary in build/carries/summary.txt.
# `make -j3 carries` runs three corners at a time.

CARRIES_CONFIG := benches/carries.toml
CARRIES_CORNERS := tt ss_cold ff_cold ff_hot
CARRIES_LINES := $(foreach corner,$(CARRIES_CORNERS),build/carries/$(corner).line)

.PHONY: carries

# a run that stops or prints no figures fails the target, after every corner has run
carries: $(CARRIES_LINES)
	cat $(CARRIES_LINES) > build/carries/summary.txt
	@cat build/carries/summary.txt
	@! grep -q "did not finish" build/carries/summary.txt

build/carries/%.line: layout logic
	@mkdir -p build/carries
	@rm -rf build/carries/$*
	@start=$$(date -u +"%Y-%m-%d %H:%M UTC"); begin=$$(date +%s); \
	signoff sim $(CARRIES_CONFIG) carries --corner $* --samples 0 -j 1 --out build/carries/$* \
		> build/carries/$*.log 2>&1; \
	status=$$?; seconds=$$(( $$(date +%s) - begin )); \
	figures=$$(grep -m 1 "^carries $*:.*code_error_lsb=" build/carries/$*.log); \
	codes=$$(awk '/^conversion/ { printf "%s ", $$7 }' build/carries/$*/spec/carries/$*/post.log 2>/dev/null); \
	if [ -z "$$figures" ] || [ -z "$$codes" ]; then \
		line="carries $*: did not finish (exit $$status), from $$start, $$seconds s"; \
	else \
		line="$$figures; from $$start, $$seconds s; codes $$codes"; \
	fi; \
	echo "$$line" > $@
