// Ideal comparator and self-timed loop for the logic testbench

`timescale 1ns / 1ps

module sar_loop_model #(
    parameter real StartDelay = 1.5,
    parameter real ReadyHigh  = 2.4,
    parameter real Cycle      = 5.0
) (
    input  logic EN,
    input  int   input_fine,
    input  int   drop_p,
    input  int   drop_n,
    input  int   answers,
    input  logic late_ready,
    input  int   rise_lead_ps,
    input  int   fall_lead_ps,
    output logic CMPRDY,
    output logic OUTP,
    output logic OUTN
);

  // input_fine is the differential input in 1/128 LSB. Odd values never sit on a threshold,
  // because every DAC level is a whole LSB.
  localparam int Fine = 128;

  logic ready    = 1'bx;
  logic answered = 1'bx;
  logic decision = 1'bx;
  int   count;
  real  rise_lead;
  real  fall_lead;
  real  next_ready;

  // EN low holds the comparator in reset, as in the transistor loop, so a reset or a cut also
  // ends a ready pulse that is still high.
  assign CMPRDY = ready & EN;
  assign OUTP   = answered & decision & EN;
  assign OUTN   = answered & ~decision & EN;

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // One rail rises rise_lead before CMPRDY and both are low again fall_lead before CMPRDY falls.
  // A negative rise_lead lets the rail reach the logic after CMPRDY.
  task automatic answer();
    if (rise_lead >= 0) begin
      wait_until(next_ready - rise_lead);
      decision = (input_fine - Fine * (drop_p - drop_n)) > 0;
      answered = 1'b1;
      #(rise_lead) ready = 1'b1;
    end else begin
      wait_until(next_ready);
      ready = 1'b1;
      #(-rise_lead);
      decision = (input_fine - Fine * (drop_p - drop_n)) > 0;
      answered = 1'b1;
    end
  endtask

  // The comparator starts unknown and leaves that state on the first EN low.
  initial begin
    wait (EN === 1'b0);
    ready    = 1'b0;
    answered = 1'b0;
    decision = 1'b0;

    forever begin
      @(posedge EN);
      count      = 0;
      rise_lead  = rise_lead_ps / 1000.0;
      fall_lead  = fall_lead_ps / 1000.0;
      next_ready = $realtime + StartDelay;

      // With answers negative the comparator always answers. Otherwise it stays undecided after
      // that many pulses, and only the rising CLK edge ends the conversion.
      forever begin
        wait_until(next_ready - (rise_lead > 0 ? rise_lead : 0));
        if (EN !== 1'b1 || (answers >= 0 && count >= answers)) break;
        answer();
        count = count + 1;
        wait_until(next_ready + ReadyHigh - fall_lead);
        answered = 1'b0;
        wait_until(next_ready + ReadyHigh);
        ready = 1'b0;
        next_ready = next_ready + Cycle;
      end

      // With late_ready the loop is slow rather than hung. One more decision arrives, and its
      // ready pulse is still high when the rising CLK edge cuts the conversion.
      if (EN === 1'b1 && late_ready) begin
        answer();
        count = count + 1;
        wait (EN !== 1'b1);
        ready    = 1'b0;
        answered = 1'b0;
      end

      wait (EN !== 1'b1);
    end
  end

endmodule
