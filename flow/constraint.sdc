# Timing constraints of the SAR logic

current_design sar_logic

set clk_period 200
set clk_high 30

# CMPRDY and the comparator rails run at the shortest loop cycle (ff_cold). The pulse and the rail
# edges around it come from a loop bench run that also measured them: at ff_cold CMPRDY stays
# high for 0.52 ns, and the rail rises 0.11 ns before it and falls 0.12 ns before it falls.
set cmprdy_period 4.70
set cmprdy_high 0.52
set rail_lead 0.11
set rail_fall_lead 0.12
set rail_high [expr {$rail_lead + $cmprdy_high - $rail_fall_lead}]

# Output budgets. The DAC settles in 0.85 ns at ss_cold and gets 2 ns with the logic, so the
# DAC bits may take 1.1 ns, here counted from the rail, which leaves the rail lead in hand. The
# first evaluation is due 2 ns after the sampling edge and the loop starts 0.15 ns after EN at
# ss_cold, so EN may take 1.8 ns. The first CMPRDY edge comes at least 0.53 ns after EN rises
# (ff_cold, 0.5 V input), so what the sampling edge releases may settle 0.5 ns after EN.
set dac_budget 1.1
set enable_budget 1.8
set start_budget [expr {$enable_budget + 0.5}]

# Finds the cell output that drives a clock pin, past the buffers and delays of its tree.
proc clock_driver {sink} {
  set driver [get_pins -of_objects [get_nets -of_objects $sink] -filter "direction == output"]
  while {[regexp {buf|dlygate} [get_full_name [get_lib_cells -of_objects [get_cells -of_objects $driver]]]]} {
    set input [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    set driver [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  return $driver
}

# Clock pin of one wait counter stage. OpenROAD and OpenSTA escape the brackets of these names
# differently, so the name is matched in Tcl.
proc counter_clock {stage} {
  foreach cell [get_cells wait_count*] {
    if {[string match "wait_count?$stage?*" [get_full_name $cell]]} {
      return [get_pins -of_objects $cell -filter "lib_pin_name == CLK"]
    }
  }
  error "no register of wait counter stage $stage"
}

# primary clocks
# The rails rise at time zero, and CMPRDY follows them by the rail lead.
create_clock -name clk -period $clk_period -waveform [list 0 $clk_high] [get_ports CLK]
create_clock -name cmprdy -period $cmprdy_period \
  -waveform [list $rail_lead [expr {$rail_lead + $cmprdy_high}]] [get_ports CMPRDY]
create_clock -name outp -period $cmprdy_period -waveform [list 0 $rail_high] [get_ports OUTP]
create_clock -name outn -period $cmprdy_period -waveform [list 0 $rail_high] [get_ports OUTN]

# rails behind their deciding gates, one gate for decisions 1 to 6 and one for 7 to 11
foreach half {early late} {
  create_generated_clock -name high_rail_$half -combinational -source [get_ports OUTP] \
    [get_pins high_rail_gate_$half.and_gate/X]
  create_generated_clock -name low_rail_$half -combinational -source [get_ports OUTN] \
    [get_pins low_rail_gate_$half.and_gate/X]
}

# decision and wait clocks
# decision1 to decision11 move the token, high and low set the P and N latch of each decision.
set decision_clocks {}
set high_clocks {}
set low_clocks {}
for {set k 1} {$k <= 11} {incr k} {
  create_generated_clock -name decision$k -combinational -source [get_ports CMPRDY] \
    [get_pins [format {g_decision\[%d\].gate.and_gate/X} $k]]
  set half [expr {$k > 6 ? "late" : "early"}]
  create_generated_clock -name high$k -combinational \
    -source [get_pins high_rail_gate_$half.and_gate/X] -master_clock high_rail_$half \
    [get_pins [format {g_decision\[%d\].high_gate.and_gate/X} $k]]
  create_generated_clock -name low$k -combinational \
    -source [get_pins low_rail_gate_$half.and_gate/X] -master_clock low_rail_$half \
    [get_pins [format {g_decision\[%d\].low_gate.and_gate/X} $k]]
  lappend decision_clocks decision$k
  lappend high_clocks high$k
  lappend low_clocks low$k
}
create_generated_clock -name wait -combinational -source [get_ports CMPRDY] \
  [get_pins wait_gate.and_gate/X]

# Each stage of the wait counter clocks the next one through an inverter. The clocks are put on
# the inverters because a generated clock on a register output is known to stop the clock tree
# builder.
create_generated_clock -name count1 -source [get_pins wait_gate.and_gate/X] -master_clock wait \
  -edges {2 4 6} [clock_driver [counter_clock 1]]
create_generated_clock -name count2 -source [clock_driver [counter_clock 1]] \
  -master_clock count1 -divide_by 2 [clock_driver [counter_clock 2]]
create_generated_clock -name count3 -source [clock_driver [counter_clock 2]] \
  -master_clock count2 -divide_by 2 [clock_driver [counter_clock 3]]

# The code, DONE and the finish toggle are registered when busy falls. In normal operation that
# edge follows the falling edge of decision 11. A cut at the rising CLK edge is not timed here.
create_generated_clock -name conversion_end -source [get_pins {g_decision\[11\].gate.and_gate/X}] \
  -master_clock decision11 -divide_by 1 -invert [clock_driver [get_pins finish_toggle*/CLK]]

set rail_clocks [concat outp outn high_rail_early high_rail_late low_rail_early low_rail_late \
  $high_clocks $low_clocks]
set comparator_clocks [concat cmprdy $decision_clocks wait count1 count2 count3 $rail_clocks]

# Gate enables. A generated clock on a gate output keeps OpenSTA from inferring the clock gating
# check there, so each enable gets a data check against the next rising edge of its gate's clock
# (CMPRDY or a rail) instead. OpenSTA warns that the enable pin is not an endpoint and applies the
# multicycle all the same.
# The enable must also change only after the clock at its gate has fallen. On a rail gate this is
# what keeps a late rail, behind its input buffer, out of the next decision's gate. The hold
# multicycle of -1 compares the enable with the fall in its own pulse, because the setup
# multicycle would otherwise put that fall a period earlier.
foreach gate [get_cells {g_decision*.gate.and_gate g_decision*.high_gate.and_gate
                         g_decision*.low_gate.and_gate wait_gate.and_gate
                         high_rail_gate_*.and_gate low_rail_gate_*.and_gate}] {
  set clock_pin [get_pins -of_objects $gate -filter "lib_pin_name == A"]
  set enable_pin [get_pins -of_objects $gate -filter "lib_pin_name == B"]
  set_data_check -rise_from $clock_pin -to $enable_pin -setup 0
  set_data_check -fall_from $clock_pin -to $enable_pin -hold 0
  set_multicycle_path -setup 1 -to $enable_pin
  set_multicycle_path -hold -1 -to $enable_pin
}

# ports
set_input_transition 0.1 [all_inputs]
set_load 0.02 [get_ports {DP[*] DN[*]}]
set_load 0.01 [get_ports {EN DOUT[*] DONE SLOW}]

# NC and ND settle in the track phase, 5 ns ahead of the sampling edge.
set_input_delay -clock clk -max [expr {$clk_high - 5}] [get_ports {NC[*] ND[*]}]
set_input_delay -clock clk -min 0 [get_ports {NC[*] ND[*]}]

# RST_N is released in the track phase as well.
set_input_delay -clock clk -max [expr {$clk_high - 5}] [get_ports RST_N]
set_input_delay -clock clk -min 0 [get_ports RST_N]

# DAC bits within the budget after the rail of their side
set_output_delay -clock outp -max [expr {$cmprdy_period - $dac_budget}] [get_ports {DP[*]}]
set_output_delay -clock outp -min 0 [get_ports {DP[*]}]
set_output_delay -clock outn -max [expr {$cmprdy_period - $dac_budget}] [get_ports {DN[*]}]
set_output_delay -clock outn -min 0 [get_ports {DN[*]}]

# EN rises within its budget after the sampling edge. OpenSTA cuts the loop through busy and the
# finish toggle at the busy gate's input from converting, so it times no path to EN, and this
# budget is checked by hand.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $enable_budget}] [get_ports EN]
set_output_delay -clock clk -clock_fall -min 0 [get_ports EN]

# code and DONE within one loop cycle of the end of conversion
set_output_delay -clock conversion_end -max 0 [get_ports {DOUT[*] DONE}]
set_output_delay -clock conversion_end -min 0 [get_ports {DOUT[*] DONE}]

# SLOW only switches a capacitor onto the loop's delay node. An edge that comes late moves one
# loop cycle by part of the added delay, which the converter's decision margins include, so it
# has no deadline here.
set_false_path -to [get_ports SLOW]

# Decisions 1 to 10 are taken at least one loop cycle before the end of conversion, so their
# paths into the code registers get a second cycle. Decision 11 keeps the time from its rail to
# the fall of CMPRDY.
set early_decisions [get_clocks [concat [lrange $decision_clocks 0 9] [lrange $high_clocks 0 9] \
  [lrange $low_clocks 0 9]]]
set_multicycle_path -setup 2 -from $early_decisions -to [get_clocks conversion_end]
set_multicycle_path -hold 1 -from $early_decisions -to [get_clocks conversion_end]

# crossings
# The sampling edge releases the clear and registers NC and ND, and it raises EN, which starts
# the loop, so these paths are bounded by the first CMPRDY edge after EN.
set_max_delay $start_budget -ignore_clock_latency -from [get_clocks clk] \
  -to [get_clocks $comparator_clocks]
set_false_path -hold -from [get_clocks clk] -to [get_clocks $comparator_clocks]

# busy reaches the cut flop and EN. The cut flop samples it at the rising CLK edge only to end a
# hung conversion, and the fall of EN has no deadline, because every decision gate is closed by then.
set_false_path -from [get_clocks [concat $comparator_clocks conversion_end]] -to [get_clocks clk]

# RST_N cannot release the clear of the comparator-clocked flops, because converting stays low
# until the next sampling edge after reset.
set_false_path -from [get_ports RST_N] -to [get_clocks $comparator_clocks]

# The end of a conversion only asserts the clear of the comparator-clocked flops.
set_false_path -from [get_clocks conversion_end] -to [get_clocks $comparator_clocks]

# The sampling edge drops DONE and RST_N clears the finish flops. Neither meets an edge of
# conversion_end, which comes only at the end of a conversion.
set_false_path -from [get_clocks clk] -to [get_clocks conversion_end]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
