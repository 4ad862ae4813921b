# SAR logic: Icarus image for d_cosim, sg13g2_stdcell netlist and its timing

RTL_BUILD     := build/rtl
SAR_LOGIC_SV  := rtl/sar_logic.sv
STDCELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic synth logic_timing

logic: $(RTL_BUILD)/sar_logic.vvp

synth: $(RTL_BUILD)/sar_logic_synth.v

$(RTL_BUILD)/sar_logic.vvp: $(SAR_LOGIC_SV)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sar_logic -o $@ $<

# The latch check runs before mapping, where an inferred latch is still a generic cell.
$(RTL_BUILD)/sar_logic_synth.v: $(SAR_LOGIC_SV) rtl/rtl.mk
	mkdir -p $(@D)
	yosys -q -l $(RTL_BUILD)/sar_logic_synth.log -p " \
	  read_liberty -lib $(STDCELL_LIB); \
	  read_slang -D SYNTHESIS $(SAR_LOGIC_SV) --top sar_logic; \
	  hierarchy -check -top sar_logic; \
	  synth -top sar_logic -flatten; \
	  select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_* t:\$$sr; \
	  dfflibmap -liberty $(STDCELL_LIB); \
	  abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o $(RTL_BUILD)/sar_logic_synth.stat stat -liberty $(STDCELL_LIB); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

# Typical-corner delays that set the d_cosim and bridge figures in benches/sar_logic.inc.
$(RTL_BUILD)/sar_logic_timing.rpt: $(RTL_BUILD)/sar_logic_synth.v
	printf '%s\n' \
	  'read_liberty $(STDCELL_LIB)' \
	  'read_verilog $<' \
	  'link_design sar_logic' \
	  'create_clock -name outp -period 5 [get_ports OUTP]' \
	  'create_clock -name outn -period 5 [get_ports OUTN]' \
	  'set_propagated_clock [all_clocks]' \
	  'set_input_transition 0.1 [all_inputs]' \
	  'set_load 0.01 [all_outputs]' \
	  'set_output_delay 0 -clock outp [get_ports {DP[*]}]' \
	  'set_output_delay 0 -clock outn [get_ports {DN[*]}]' \
	  'report_checks -path_delay max -to [get_ports {DP[*] DN[*]}] -format full_clock_expanded -fields {slew cap} -digits 3' \
	  'report_checks -path_delay min -to [get_ports {DP[*] DN[*]}] -format full_clock_expanded -digits 3' \
	  'exit' > $(RTL_BUILD)/sar_logic_timing.tcl
	sta -no_init -no_splash -exit $(RTL_BUILD)/sar_logic_timing.tcl > $@

logic_timing: $(RTL_BUILD)/sar_logic_timing.rpt
	cat $<

# Smoke deck with plain ngspice. The sign-off tool fills in $ROOT in its own runs, here sed does.
LOGIC_SMOKE := $(RTL_BUILD)/smoke

.PHONY: logic_smoke

logic_smoke: $(RTL_BUILD)/sar_logic.vvp $(RTL_BUILD)/sar_logic_synth.v
	mkdir -p $(LOGIC_SMOKE)
	sed 's|\$$ROOT|$(CURDIR)|' benches/sar_logic.inc > $(LOGIC_SMOKE)/sar_logic_smoke.inc
	cd $(LOGIC_SMOKE) && ngspice -b $(CURDIR)/benches/logic_smoke.sp > logic_smoke.log 2>&1
	grep -E '^(smoke_|rail_to_|ready_to_|clk_to_)' $(LOGIC_SMOKE)/logic_smoke.log
	grep -q '^smoke_failures = 0$$' $(LOGIC_SMOKE)/logic_smoke.log
	python3 scripts/logic_power.py $(LOGIC_SMOKE)/logic_smoke.vcd --workdir $(LOGIC_SMOKE)/power

# Self-checking bench on the RTL and reset test on the netlist
LOGIC_BENCH := $(RTL_BUILD)/bench

.PHONY: logic_bench

logic_bench: $(RTL_BUILD)/sar_logic_synth.v
	mkdir -p $(LOGIC_BENCH)
	python3 scripts/logic_bench.py $(LOGIC_BENCH) > $(LOGIC_BENCH)/summary.txt
	cat $(LOGIC_BENCH)/summary.txt
	grep -q '^failures = 0$$' $(LOGIC_BENCH)/summary.txt
	grep -q '^unknown_outputs = 0$$' $(LOGIC_BENCH)/summary.txt
