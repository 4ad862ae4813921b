// Self-oscillation loop: the next comparator clock follows each decision by the loop's delay

`timescale 1ns / 1fs

module loop_model
  import model_parameters::*;
(
    input  logic EN,
    input  logic CMPRDY,
    input  logic SLOW,
    output logic CLKC
);

  real start_delay;
  real cycle;
  real decision_delay;
  real reset_delay;
  real rest;
  real slow_extra;

  initial begin
    start_delay = parameter_value("start_ns");
    cycle = parameter_value("cycle_ns");
    decision_delay = parameter_value("decision_ns");
    reset_delay = parameter_value("reset_ns");
    slow_extra = parameter_value("slow_extra_ns");
    // from the ready pulse to the next clock edge
    rest = cycle - decision_delay - 0.05;
    if (rest < 2.0 * reset_delay) $fatal(1, "loop model: cycle %f ns too short for its delays", cycle);
    CLKC = 1'b0;
  end

  always @(posedge EN) begin
    #(start_delay);
    if (EN) CLKC = 1'b1;
  end

  // SLOW from the logic adds resistance to the loop's delay from the wait's bit-cycle on
  always @(posedge CMPRDY) begin
    #(reset_delay) CLKC = 1'b0;
    #(rest - reset_delay + (SLOW ? slow_extra : 0.0));
    if (EN) CLKC = 1'b1;
  end

  always @(negedge EN) CLKC = 1'b0;

endmodule
