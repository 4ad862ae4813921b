# Delay ahead of the code flops, and the clock trees

# The code flops capture decision 11 only a CMPRDY high time after it is taken, which is 0.52 ns
# at ff_cold. A delay cell ahead of their tree gives the decode about 0.25 ns more at the slow
# corner.
set busy_net [get_nets -of_objects [get_pins finish_toggle*/CLK]]
set code_clock_pins {}
foreach pin [get_pins -of_objects $busy_net -filter "direction == input"] {
  if {[string match */CLK [get_full_name $pin]]} {
    lappend code_clock_pins $pin
  }
}
insert_buffer -load_pins $code_clock_pins -buffer_cell sg13g2_dlygate4sd1_1 \
  -buffer_name code_clock_delay
set_dont_touch [get_cells code_clock_delay*]

# One buffer on each comparator rail, so that the comparator's output inverter sees one cell input
# and not the eleven decision gates and their wire.
foreach rail {OUTP OUTN} {
  set rail_loads [get_pins -of_objects [get_nets $rail] -filter "direction == input"]
  insert_buffer -load_pins $rail_loads -buffer_cell sg13g2_buf_4 -buffer_name ${rail}_buffer
}
set_dont_touch [get_cells {OUTP_buffer* OUTN_buffer*}]

# Trees on CLK and on the end of conversion only. The gated CMPRDY and rail clocks get none,
# because each gate drives one flop, and a tree on CMPRDY or a rail would only delay the DAC bits
# and the token.
set conversion_end_net [get_full_name [get_nets -of_objects [get_pins finish_toggle*/CLK]]]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $::env(CTS_BUF_DISTANCE) \
  -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
  -clk_nets [list CLK $conversion_end_net]]
