// Ideal comparator and self-timed loop for the logic testbench

`timescale 1ns / 1ps

module sar_loop_model #(
    parameter real StartDelay = 1.5,
    parameter real OutputLead = 0.05,
    parameter real ReadyHigh  = 2.4,
    parameter real Cycle      = 5.0
) (
    input  logic EN,
    input  int   input_fine,
    input  int   drop_p,
    input  int   drop_n,
    input  int   answers,
    input  logic late_ready,
    output logic CMPRDY,
    output logic OUTP
);

  // input_fine is the differential input in 1/128 LSB. Odd values never sit on a threshold,
  // because every DAC level is a whole LSB.
  localparam int Fine = 128;

  logic ready    = 1'bx;
  logic decision = 1'bx;
  int   count;

  // EN low holds the comparator in reset, as in the transistor loop, so a reset or a cut also
  // ends a ready pulse that is still high.
  assign CMPRDY = ready & EN;
  assign OUTP   = decision & EN;

  // The comparator starts unknown and leaves that state on the first EN low.
  initial begin
    wait (EN === 1'b0);
    ready    = 1'b0;
    decision = 1'b0;

    forever begin
      @(posedge EN);
      count = 0;
      #(StartDelay - OutputLead);

      // With answers negative the comparator always answers. Otherwise it stays undecided after
      // that many pulses, and only the rising CLK edge ends the conversion.
      while (EN === 1'b1 && (answers < 0 || count < answers)) begin
        decision = (input_fine - Fine * (drop_p - drop_n)) > 0;
        #(OutputLead) ready = 1'b1;
        count = count + 1;
        #(ReadyHigh) ready = 1'b0;
        decision = 1'b0;
        #(Cycle - ReadyHigh - OutputLead);
      end

      // With late_ready the loop is slow rather than hung. One more decision arrives, and its
      // ready pulse is still high when the rising CLK edge cuts the conversion.
      if (EN === 1'b1 && late_ready) begin
        decision = (input_fine - Fine * (drop_p - drop_n)) > 0;
        #(OutputLead) ready = 1'b1;
        count = count + 1;
        wait (EN !== 1'b1);
        ready    = 1'b0;
        decision = 1'b0;
      end

      wait (EN !== 1'b1);
    end
  end

endmodule
