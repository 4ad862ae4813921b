// SAR logic of the meredecap converter. The falling CLK edge registers NC and ND and raises EN,
// and each comparator ready pulse (CMPRDY) then moves a one-hot token on to the next of 11
// decisions, except the first ND pulses of bit-cycle NC, which are only counted while the
// reference recovers. Each decision owns a P and an N set latch, and the comparator rail that
// rises (OUTP or OUTN) sets its own latch through a gate opened by the token, so nothing samples a
// rail against a clock made from that rail. After decision 11, or at the rising CLK edge if the
// comparator hangs, the code is registered, the DAC bits clear and DONE stays high until the next
// falling CLK edge. For a wait of 1 to 12 cycles, SLOW is high from bit-cycle NC to the end of
// the conversion and lengthens the loop's delay, so that the reference recovers longer in the
// wait and between the steps after it.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMPRDY,
    input  logic       OUTP,
    input  logic       OUTN,
    input  logic [2:0] NC,
    input  logic [3:0] ND,
    output logic       EN,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       SLOW
);

  localparam int Decisions = 11;

  logic       start_toggle;
  logic       finish_toggle;
  logic       finished_once;
  logic       cut;
  logic       converting;
  logic       busy;
  logic       clear_n;
  logic       reset_n;
  logic [2:0] nc_held;
  logic [3:0] nd_held;

  // Index k is decision k, so index 1 is the MSB decision. high_rail[0] and low_rail[0] serve
  // decisions 1 to 6, high_rail[1] and low_rail[1] decisions 7 to 11.
  logic [Decisions:1] taken;
  logic [Decisions:1] current;
  logic [Decisions:1] high_side;
  logic [Decisions:1] low_side;
  logic [Decisions:1] decision_enable;
  logic [Decisions:1] decision_clock;
  logic [Decisions:1] high_clock;
  logic [Decisions:1] low_clock;
  logic [Decisions:0] decided;
  logic [Decisions:1] fill;
  logic [Decisions:1] bits;

  logic [3:0]  wait_count;
  logic [6:1]  wait_cycle;
  logic        in_wait_cycle;
  logic [6:1]  reached;
  logic        waiting;
  logic        wait_clock;
  logic        deciding;
  logic [1:0]  high_rail;
  logic [1:0]  low_rail;
  logic        early_half;
  logic        late_half;
  logic [10:0] sum;
  logic [9:0]  code;

`ifdef SYNTHESIS
  assign reset_n = RST_N;
`else
  // d_cosim drives the inputs before any process waits on them, so a reset held low from time
  // zero shows no edge and every flop would stay unknown. We replay it as a falling edge 1 ps in.
  logic reset_replay = 1'b0;

  initial begin
    #1ps reset_replay = 1'b1;
    #1ps reset_replay = 1'b0;
  end

  assign reset_n = RST_N | reset_replay;
`endif

  // start of conversion
  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) begin
      start_toggle <= 1'b0;
      nc_held      <= '0;
      nd_held      <= '0;
    end else begin
      start_toggle <= ~start_toggle;
      nc_held      <= NC;
      nd_held      <= ND;
    end

  // Start and finish are toggles compared by XOR rather than a flag set on one clock and cleared
  // on another, so no flop ever sees its clear released on its own clock edge.
  // busy clocks the finish flops, so it must not glitch. At the end converting falls first and only
  // then, through clear_n, do taken and cut fall, so busy stays low.
  assign converting = start_toggle ^ finish_toggle;
  assign clear_n    = reset_n & converting;
  assign busy       = converting & ~taken[Decisions] & ~cut;

  // comparator hung at the rising CLK edge
  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) cut <= 1'b0;
    else cut <= busy;

  // end of conversion
  always_ff @(negedge busy or negedge reset_n)
    if (!reset_n) begin
      finish_toggle <= 1'b0;
      finished_once <= 1'b0;
    end else begin
      finish_toggle <= ~finish_toggle;
      finished_once <= 1'b1;
    end

  // bit-cycle token
  assign current[1] = ~taken[1];
  for (genvar k = 2; k <= Decisions; k++) begin : g_current
    assign current[k] = taken[k-1] & ~taken[k];
  end

  // reference wait in bit-cycle NC
  for (genvar k = 1; k <= 6; k++) begin : g_wait_cycle
    assign wait_cycle[k] = current[k] && (nc_held == k);
  end

  assign in_wait_cycle = |wait_cycle;

  // bit-cycle NC reached, the wait's own cycle included
  assign reached[1] = nc_held == 3'd1;
  for (genvar k = 2; k <= 6; k++) begin : g_reached
    assign reached[k] = (nc_held == k) && taken[k-1];
  end

  // Waits of 13 to 15 cycles get no slow cycles. They are long enough without them, and at fast
  // transistors with slow passives and 95 C the longest one has only 10 ns to spare.
  assign SLOW = busy & (nd_held != 4'd0) & (nd_held <= 4'd12) & (|reached);
  assign waiting       = in_wait_cycle && (wait_count != nd_held);

  sar_clock_gate wait_gate (
      .clock (CMPRDY),
      .enable(waiting),
      .gated (wait_clock)
  );

  // A ripple counter, so that each stage is clocked only as often as it toggles. Its gate is open
  // only while waiting, so the count stops at ND and the deciding pulse does not clock it. The
  // ripple and the compare must settle in the CMPRDY low phase, where waiting, like every other
  // gate enable, changes.
  always_ff @(negedge wait_clock or negedge clear_n)
    if (!clear_n) wait_count[0] <= 1'b0;
    else wait_count[0] <= ~wait_count[0];

  for (genvar b = 1; b < 4; b++) begin : g_ripple
    always_ff @(negedge wait_count[b-1] or negedge clear_n)
      if (!clear_n) wait_count[b] <= 1'b0;
      else wait_count[b] <= ~wait_count[b];
  end

  // The rails set the decision latches and the falling CMPRDY edge moves the token. CMPRDY falls
  // only after both rails have, and every gate enable (current, waiting) changes only after a
  // falling CMPRDY edge, so the enables settle while all three gate inputs are low and no gate
  // can glitch.
  // Each rail first passes a gate that is open only on the deciding pulses of its half of the
  // decisions (1 to 6, 7 to 11), so the decision gates behind it and their wire see neither the
  // reference wait, nor the other half, nor an idle comparator, and the rail itself drives only
  // two gates. taken[6] changes after a falling CMPRDY edge like every enable. busy rises before
  // the loop starts and falls after the last CMPRDY fall, both with the rails low; only a cut at
  // the rising CLK edge can shorten a late rail, and the fill of the cut conversion stands then.
  assign deciding   = busy & ~waiting;
  assign early_half = deciding & ~taken[6];
  assign late_half  = deciding & taken[6];

  sar_clock_gate high_rail_gate_early (
      .clock (OUTP),
      .enable(early_half),
      .gated (high_rail[0])
  );

  sar_clock_gate high_rail_gate_late (
      .clock (OUTP),
      .enable(late_half),
      .gated (high_rail[1])
  );

  sar_clock_gate low_rail_gate_early (
      .clock (OUTN),
      .enable(early_half),
      .gated (low_rail[0])
  );

  sar_clock_gate low_rail_gate_late (
      .clock (OUTN),
      .enable(late_half),
      .gated (low_rail[1])
  );

  for (genvar k = 1; k <= Decisions; k++) begin : g_decision
    assign decision_enable[k] = current[k] & ~waiting;

    sar_clock_gate gate (
        .clock (CMPRDY),
        .enable(decision_enable[k]),
        .gated (decision_clock[k])
    );

    sar_clock_gate high_gate (
        .clock (high_rail[k > 6]),
        .enable(decision_enable[k]),
        .gated (high_clock[k])
    );

    sar_clock_gate low_gate (
        .clock (low_rail[k > 6]),
        .enable(decision_enable[k]),
        .gated (low_clock[k])
    );

    sar_set_latch high_latch (
        .set    (high_clock[k]),
        .clear_n(clear_n),
        .q      (high_side[k])
    );

    sar_set_latch low_latch (
        .set    (low_clock[k]),
        .clear_n(clear_n),
        .q      (low_side[k])
    );

    always_ff @(negedge decision_clock[k] or negedge clear_n)
      if (!clear_n) taken[k] <= 1'b0;
      else taken[k] <= 1'b1;
  end

  // DAC bits
  for (genvar k = 1; k <= 10; k++) begin : g_dac
    assign DP[10-k] = high_side[k];
    assign DN[10-k] = low_side[k];
  end

  // Fill for a cut conversion. The first undecided decision reads 1 and the rest 0, and decision 8
  // also reads 1 while decision 6 is still open, which puts the code half an LSB above
  // the middle of the range the decided bits leave.
  assign decided[0] = 1'b1;
  assign decided[Decisions:1] = high_side | low_side;

  for (genvar k = 1; k <= Decisions; k++) begin : g_fill
    if (k == 8) begin : g_redundant
      assign fill[k] = (decided[k-1] & ~decided[k]) | ~decided[6];
    end else begin : g_plain
      assign fill[k] = decided[k-1] & ~decided[k];
    end
  end

  assign bits = high_side | fill;

  // decode, weights 512 256 128 64 32 16 16 8 4 2 1
  assign sum  = {1'b0, bits[1], bits[2], bits[3], bits[4], bits[5], bits[6],
                 bits[8], bits[9], bits[10], bits[11]} + {6'd0, bits[7], 4'd0};
  assign code = (sum < 11'd8) ? 10'd0 : (sum > 11'd1031) ? 10'd1023 : 10'(sum - 11'd8);

  always_ff @(negedge busy or negedge reset_n)
    if (!reset_n) DOUT <= '0;
    else DOUT <= code;

  assign EN   = busy;
  // finished_once shares the finishing edge with finish_toggle, so DONE cannot glitch on the
  // first conversion after reset.
  assign DONE = finished_once & ~converting;

endmodule

// Synthesis gets the clock gate as a fixed kit cell so that CMPRDY or a rail never ends up inside
// a larger cone where it could reconverge and glitch.
module sar_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_and2_1 and_gate (
      .A(clock),
      .B(enable),
      .X(gated)
  );
`else
  assign gated = clock & enable;
`endif

endmodule

// The P or N side of a decision is set while its gated rail is high and held until the clear.
// A latch with its data tied high does this with one gate pulse and no clock edge.
module sar_set_latch (
    input  logic set,
    input  logic clear_n,
    output logic q
);

`ifdef SYNTHESIS
  sg13g2_dlhrq_1 latch (
      .D      (1'b1),
      .GATE   (set),
      .RESET_B(clear_n),
      .Q      (q)
  );
`else
  always_latch
    if (!clear_n) q = 1'b0;
    else if (set) q = 1'b1;
`endif

endmodule
