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

# Trees on CLK and on the end of conversion only. The gated CMPRDY and rail clocks get none,
# because each decision gate drives one flop or latch and each rail gate at most six decision
# gates, and a tree on CMPRDY or a rail would only delay the DAC bits and the token.
set conversion_end_net [get_full_name [get_nets -of_objects [get_pins finish_toggle*/CLK]]]
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $::env(CTS_BUF_DISTANCE) \
  -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
  -clk_nets [list CLK $conversion_end_net]]
