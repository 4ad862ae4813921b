// Self-checking testbench of the SAR logic with a behavioural DAC, comparator and loop

`timescale 1ns / 1ps

module sar_logic_tb;

  // clock and loop timing (ns)
  localparam real LowTime    = 170.0;
  localparam real HighTime   = 30.0;
  localparam real StartDelay = 1.5;
  localparam real ReadyHigh  = 2.4;
  localparam real Cycle      = 5.0;
  localparam real Tolerance  = 0.0005;
  localparam int  RailLead   = 50;

  localparam int Fine       = 128;
  localparam int NeverHangs = -1;
  localparam int MessagesPerGroup = 5;

  // check groups
  localparam int Random      = 0;
  localparam int Transitions = 1;
  localparam int Redundant   = 2;
  localparam int Wait        = 3;
  localparam int Held        = 4;
  localparam int Hung        = 5;
  localparam int Reset       = 6;
  localparam int Race        = 7;
  localparam int Netlist     = 8;
  localparam int Groups      = 9;

  logic       CLK;
  logic       RST_N;
  logic [2:0] NC;
  logic [3:0] ND;
  logic       CMPRDY;
  logic       OUTP;
  logic       OUTN;
  logic       EN;
  logic [9:0] DP;
  logic [9:0] DN;
  logic [9:0] DOUT;
  logic       DONE;
  logic       SLOW;

  int input_fine = 1;
  int answers    = NeverHangs;
  bit late_ready = 1'b0;
  int rise_lead_ps = RailLead;
  int fall_lead_ps = RailLead;
  int drop_p;
  int drop_n;

  sar_logic dut (
      .CLK   (CLK),
      .RST_N (RST_N),
      .CMPRDY(CMPRDY),
      .OUTP  (OUTP),
      .OUTN  (OUTN),
      .NC    (NC),
      .ND    (ND),
      .EN    (EN),
      .DP    (DP),
      .DN    (DN),
      .DOUT  (DOUT),
      .DONE  (DONE),
      .SLOW  (SLOW)
  );

  sar_dac_model dac (
      .DP    (DP),
      .DN    (DN),
      .drop_p(drop_p),
      .drop_n(drop_n)
  );

  sar_loop_model #(
      .StartDelay(StartDelay),
      .ReadyHigh (ReadyHigh),
      .Cycle     (Cycle)
  ) loop (
      .EN          (EN),
      .input_fine  (input_fine),
      .drop_p      (drop_p),
      .drop_n      (drop_n),
      .answers     (answers),
      .late_ready  (late_ready),
      .rise_lead_ps(rise_lead_ps),
      .fall_lead_ps(fall_lead_ps),
      .CMPRDY      (CMPRDY),
      .OUTP        (OUTP),
      .OUTN        (OUTN)
  );

  // bookkeeping
  integer seed = 1;
  int     checks[Groups];
  int     failures[Groups];
  int     group;
  int     unknown_bits;
  int     unknown_samples;

  // state of the running conversion
  int         nc_sampled;
  int         nd_sampled;
  int         pulse_count;
  int         done_count;
  realtime    sample_time;
  realtime    en_rise;
  realtime    en_fall;
  realtime    done_rise;
  logic [9:0] dout_after_done;
  bit         reset_seen;
  logic [9:0] dp_settled;
  logic [9:0] dn_settled;
  logic       p_rose;
  logic       n_rose;

  // events inside a conversion, armed before it starts (0 is off)
  event    conversion_start;
  realtime change_at = 0;
  int      nc_late;
  int      nd_late;
  realtime reset_at = 0;
  realtime reset_width;

  function automatic string group_name(input int index);
    case (index)
      Random:      return "random";
      Transitions: return "transitions";
      Redundant:   return "redundant";
      Wait:        return "wait";
      Held:        return "held";
      Hung:        return "hung";
      Reset:       return "reset";
      Race:        return "race";
      Netlist:     return "netlist";
      default:     return "unknown";
    endcase
  endfunction

  task automatic check(input bit ok, input string what);
    checks[group]++;
    if (!ok) begin
      failures[group]++;
      if (failures[group] <= MessagesPerGroup)
        $display("FAIL %s at %0t ps: %s", group_name(group), $time, what);
    end
  endtask

  function automatic bit near(input realtime value, input realtime expected);
    return value > expected - Tolerance && value < expected + Tolerance;
  endfunction

  // expected codes

  // Expected codes come from the DAC model's steps, never from the decode in the logic. A full
  // conversion by an ideal comparator must land on the 10-bit mid-rise quantizer over +-512 LSB.
  function automatic int ideal_code(input int fine_input);
    int shifted;
    shifted = fine_input + 512 * Fine;
    if (shifted < 0) return 0;
    if (shifted >= 1024 * Fine) return 1023;
    return shifted / Fine;
  endfunction

  // A cut conversion reads as the input that the DAC balances at the cut, which is half an LSB
  // above the middle of the range the decided bits leave.
  function automatic int cut_code(input int balance);
    if (512 + balance < 0) return 0;
    if (512 + balance > 1023) return 1023;
    return 512 + balance;
  endfunction

  function automatic bit wait_enabled(input int nc, input int nd);
    return nc >= 1 && nc <= 6 && nd > 0;
  endfunction

  function automatic int expected_pulses(input int nc, input int nd);
    return 11 + (wait_enabled(nc, nd) ? nd : 0);
  endfunction

  // decision taken on a pulse, 0 for a wait pulse
  function automatic int decision_of_pulse(input int pulse, input int nc, input int nd);
    if (!wait_enabled(nc, nd) || pulse < nc) return pulse;
    if (pulse < nc + nd) return 0;
    return pulse - nd;
  endfunction

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // odd multiple of 1/128 LSB within +-range LSB
  function automatic int random_input(input int range);
    return 2 * (random_below(range * Fine) - range * Fine / 2) + 1;
  endfunction

  function automatic int count_unknown(input logic [31:0] value);
    int count;
    count = 0;
    for (int b = 0; b < 32; b++) if (value[b] !== 1'b0 && value[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample_unknown();
    unknown_bits += count_unknown({DP, DN, DOUT, DONE, EN, SLOW});
    unknown_samples++;
  endtask

  // monitors
  always @(posedge EN) en_rise = $realtime;
  always @(negedge EN) en_fall = $realtime;

  always @(posedge DONE) begin
    done_count++;
    done_rise = $realtime;
    #0.1;
    dout_after_done = DOUT;
  end

  always @(posedge OUTP) p_rose = 1'b1;
  always @(posedge OUTN) n_rose = 1'b1;

  // Each pulse must switch exactly the bit of its decision on the side whose rail rose, and a
  // wait pulse or decision 11 must switch nothing. The rail may rise after CMPRDY, so it is read
  // 1 ns after the edge.
  always @(posedge CMPRDY) begin : pulse_check
    int         decision;
    logic       p_higher;
    logic [9:0] expected_p;
    logic [9:0] expected_n;

    pulse_count++;
    decision = decision_of_pulse(pulse_count, nc_sampled, nd_sampled);
    #1.0;
    p_higher = p_rose;
    if (!reset_seen) begin
      check(p_rose !== n_rose, $sformatf("pulse %0d raised rail P %b and rail N %b",
                                         pulse_count, p_rose, n_rose));
      expected_p = dp_settled;
      expected_n = dn_settled;
      if (decision >= 1 && decision <= 10) begin
        if (p_higher) expected_p[10-decision] = 1'b1;
        else expected_n[10-decision] = 1'b1;
      end
      check(DP === expected_p && DN === expected_n,
            $sformatf("pulse %0d (decision %0d, P higher %b) left DP %b DN %b, expected %b %b",
                      pulse_count, decision, p_higher, DP, DN, expected_p, expected_n));
    end
    dp_settled = DP;
    dn_settled = DN;
    p_rose     = 1'b0;
    n_rose     = 1'b0;
  end

  // For a wait of up to 12 cycles, SLOW must be high while the next pulse falls in bit-cycle NC
  // or later. Like the token, it moves on the falling CMPRDY edge.
  always @(negedge CMPRDY) begin
    #0.5;
    if (!reset_seen && (EN === 1'b1 || pulse_count == expected_pulses(nc_sampled, nd_sampled)))
      check(SLOW === (wait_enabled(nc_sampled, nd_sampled) && nd_sampled <= 12
                      && pulse_count + 1 >= nc_sampled
                      && pulse_count < expected_pulses(nc_sampled, nd_sampled)),
            $sformatf("pulse %0d with NC %0d ND %0d left SLOW %b", pulse_count, nc_sampled,
                      nd_sampled, SLOW));
  end

  // Settings change at a given time after the sampling edge.
  always @(conversion_start)
    if (change_at > 0) begin
      #(change_at);
      NC = nc_late;
      ND = nd_late;
    end

  // Reset pulse at a given time after the sampling edge. Every output must be low while it lasts.
  always @(conversion_start)
    if (reset_at > 0) begin
      #(reset_at);
      RST_N = 1'b0;
      reset_seen = 1'b1;
      #0.01;
      check({EN, DP, DN, DOUT, DONE} === '0,
            $sformatf("in reset EN %b DP %b DN %b DOUT %0d DONE %b", EN, DP, DN, DOUT, DONE));
      #(reset_width - 0.01);
      RST_N = 1'b1;
      done_count = 0;
      #0.01;
      check({EN, DP, DN, DOUT, DONE} === '0,
            $sformatf("after reset EN %b DP %b DN %b DOUT %0d DONE %b", EN, DP, DN, DOUT, DONE));
    end

  // One CLK period. It starts 1 ns before the sampling edge with CLK high and returns at the
  // same point of the next period, after the result has been checked. answer_count is the number
  // of pulses before the comparator hangs, negative for a comparator that always answers.
  task automatic convert(input int fine_input, input int nc, input int nd, input int answer_count);
    int      balance;
    logic    en_before_rise;
    realtime rise_time;
    int      pulses;
    int      answered;
    bit      cut;
    int      expected;
    string   ending;

    // track
    input_fine = fine_input;
    NC         = 3'(nc);
    ND         = 4'(nd);
    answers    = answer_count;
    #1.0;
    check(EN === 1'b0 && DP === '0 && DN === '0,
          $sformatf("before sampling EN %b DP %b DN %b", EN, DP, DN));

    // sample and convert
    nc_sampled  = nc;
    nd_sampled  = nd;
    pulse_count = 0;
    done_count  = 0;
    en_rise     = -1;
    en_fall     = -1;
    done_rise   = -1;
    reset_seen  = 1'b0;
    dp_settled  = '0;
    dn_settled  = '0;
    p_rose      = 1'b0;
    n_rose      = 1'b0;
    CLK         = 1'b0;
    sample_time = $realtime;
    ->conversion_start;

    #(LowTime - 1.0);
    balance        = drop_p - drop_n;
    en_before_rise = EN;
    #1.0;
    CLK       = 1'b1;
    rise_time = $realtime;
    #(HighTime - 2.0);

    // expected result
    pulses   = expected_pulses(nc, nd);
    cut      = answer_count >= 0 && answer_count < pulses;
    answered = answer_count + late_ready;
    if (!cut || answered == pulses) expected = ideal_code(fine_input);
    else expected = cut_code(balance);
    ending = "not cut";
    if (cut) ending = $sformatf("cut after %0d pulses", answered);

    if (reset_seen) begin
      check(done_count == 0 && {EN, DP, DN, DOUT, DONE} === '0,
            $sformatf("period of the reset ends with EN %b DP %b DN %b DOUT %0d DONE %b, %0d DONE",
                      EN, DP, DN, DOUT, DONE, done_count));
    end else begin
      check(near(en_rise, sample_time),
            $sformatf("EN rose %.3f ns after the sampling edge", en_rise - sample_time));
      if (cut) begin
        check(en_before_rise === 1'b1 && near(en_fall, rise_time),
              $sformatf("cut after %0d pulses, EN %b before the rising CLK edge, fell %.3f ns after it",
                        answered, en_before_rise, en_fall - rise_time));
        check(pulse_count == answered,
              $sformatf("cut after %0d pulses, %0d CMPRDY pulses", answered, pulse_count));
      end else begin
        check(pulse_count == pulses,
              $sformatf("NC %0d ND %0d, %0d CMPRDY pulses, expected %0d", nc, nd, pulse_count, pulses));
        check(near(en_fall - en_rise, StartDelay + (pulses - 1) * Cycle + ReadyHigh),
              $sformatf("NC %0d ND %0d, EN high for %.3f ns, expected %.3f ns", nc, nd,
                        en_fall - en_rise, StartDelay + (pulses - 1) * Cycle + ReadyHigh));
      end
      check(done_count == 1 && near(done_rise, en_fall) && DONE === 1'b1,
            $sformatf("%0d DONE pulses, rise %.3f ns after EN fell, DONE %b at the end",
                      done_count, done_rise - en_fall, DONE));
      check(DOUT === 10'(expected) && dout_after_done === DOUT,
            $sformatf("input %.4f LSB, NC %0d ND %0d, %s, DOUT %0d (%0d just after DONE), expected %0d",
                      real'(fine_input) / Fine, nc, nd, ending, DOUT, dout_after_done, expected));
      check(EN === 1'b0 && DP === '0 && DN === '0,
            $sformatf("after the conversion EN %b DP %b DN %b", EN, DP, DN));
    end
`ifdef NETLIST
    sample_unknown();
`endif

    change_at  = 0;
    reset_at   = 0;
    late_ready = 1'b0;
    #1.0;
  endtask

  // start from unknown inputs
  task automatic power_up();
    #5.0;
    RST_N = 1'b0;
    #10.0;
    sample_unknown();
    CLK = 1'b1;
    NC  = 3'd4;
    ND  = 4'd12;
    #5.0;
    sample_unknown();
    RST_N = 1'b1;
    #5.0;
    sample_unknown();
    #4.0;
  endtask

  // groups

  task automatic random_group(input int count);
    group = Random;
    for (int n = 0; n < count; n++)
      convert(random_input(540), random_below(8), random_below(16), NeverHangs);
  endtask

  // Every code transition from both sides, 1/128 LSB away.
  task automatic transitions_group();
    group = Transitions;
    for (int threshold = -511; threshold <= 511; threshold++) begin
      convert(threshold * Fine - 1, 4, 12, NeverHangs);
      convert(threshold * Fine + 1, 4, 12, NeverHangs);
    end
  endtask

  // Decision 7 turns over at the transitions into codes 8 mod 16, and decisions 6 and 7 swap
  // their answers at the transitions into codes 0 mod 16.
  task automatic redundant_group();
    group = Redundant;
    for (int code = 8; code <= 1016; code += 8)
      for (int mode = 0; mode < 2; mode++) begin
        convert((code - 512) * Fine - 65, 4, mode ? 12 : 0, NeverHangs);
        convert((code - 512) * Fine - 1, 4, mode ? 12 : 0, NeverHangs);
        convert((code - 512) * Fine + 1, 4, mode ? 12 : 0, NeverHangs);
        convert((code - 512) * Fine + 65, 4, mode ? 12 : 0, NeverHangs);
      end
  endtask

  task automatic wait_group();
    group = Wait;
    for (int nc = 0; nc < 8; nc++)
      for (int nd = 0; nd < 16; nd++)
        for (int n = 0; n < 4; n++) convert(random_input(512), nc, nd, NeverHangs);
  endtask

  // NC and ND move at a random time inside the conversion. The conversion keeps the sampled
  // values, and the next one takes the new ones.
  task automatic held_group(input int count);
    int nc;
    int nd;
    group = Held;
    for (int n = 0; n < count; n++) begin
      nc        = random_below(8);
      nd        = random_below(16);
      nc_late   = random_below(8);
      nd_late   = random_below(16);
      change_at = 0.5 + random_below(1670) / 10.0;
      convert(random_input(512), nc, nd, NeverHangs);
      convert(random_input(512), nc_late, nd_late, NeverHangs);
    end
  endtask

  // The comparator stops answering after each possible number of pulses, or the loop is so slow
  // that the next pulse is still high at the rising CLK edge.
  task automatic hung_group();
    int nc_setting[6] = '{4, 0, 1, 6, 3, 7};
    int nd_setting[6] = '{12, 0, 15, 15, 5, 9};
    int nc;
    int nd;
    group = Hung;
    for (int setting = 0; setting < 6; setting++) begin
      nc = nc_setting[setting];
      nd = nd_setting[setting];
      for (int answer_count = 0; answer_count < expected_pulses(nc, nd); answer_count++) begin
        convert(random_input(540), nc, nd, answer_count);
        convert(random_input(512), nc, nd, NeverHangs);
        late_ready = 1'b1;
        convert(random_input(540), nc, nd, answer_count);
        convert(random_input(512), nc, nd, NeverHangs);
      end
    end
  endtask

  // RST_N pulses anywhere in the period, then a normal conversion.
  task automatic reset_group(input int count);
    group = Reset;
    for (int n = 0; n < count; n++) begin
      reset_at    = 0.2 + random_below(1880) / 10.0;
      reset_width = 0.5 + random_below(75) / 10.0;
      convert(random_input(512), 4, 12, NeverHangs);
      convert(random_input(512), random_below(8), random_below(16), NeverHangs);
    end
  endtask

  // A rail rises only 1 ps before CMPRDY, or reaches the logic 0.2 ns after it, and falls 1 ps
  // before CMPRDY does.
  task automatic race_group(input int count);
    int lead_ps[2] = '{1, -200};
    group = Race;
    fall_lead_ps = 1;
    for (int lead = 0; lead < 2; lead++) begin
      rise_lead_ps = lead_ps[lead];
      for (int n = 0; n < count; n++)
        convert(random_input(540), random_below(8), random_below(16), NeverHangs);
    end
    rise_lead_ps = RailLead;
    fall_lead_ps = RailLead;
  endtask

  task automatic netlist_group(input int count);
    group = Netlist;
    for (int n = 0; n < count; n++)
      convert(random_input(540), random_below(8), random_below(16), NeverHangs);
    for (int answer_count = 0; answer_count < 23; answer_count += 5) begin
      convert(random_input(512), 4, 12, answer_count);
      late_ready = 1'b1;
      convert(random_input(512), 4, 12, answer_count);
    end
    reset_at    = 80.0;
    reset_width = 5.0;
    convert(random_input(512), 4, 12, NeverHangs);
    convert(random_input(512), 4, 12, NeverHangs);
  endtask

  // report
  task automatic report();
    int total_checks;
    int total_failures;
    total_checks   = 0;
    total_failures = 0;
    for (int g = 0; g < Groups; g++)
      if (checks[g] > 0) begin
        $display("group %s: %0d failures in %0d checks", group_name(g), failures[g], checks[g]);
        total_checks += checks[g];
        total_failures += failures[g];
      end
`ifdef NETLIST
    $display("unknown outputs: %0d bits in %0d samples", unknown_bits, unknown_samples);
`endif
    $display("total: %0d failures in %0d checks", total_failures, total_checks);
  endtask

  initial begin
    power_up();
`ifdef NETLIST
    netlist_group(64);
`else
    random_group(3000);
    transitions_group();
    redundant_group();
    wait_group();
    held_group(200);
    hung_group();
    reset_group(300);
    race_group(300);
`endif
    report();
    $finish;
  end

  // Backstop on simulated time. It ends the run without the total line, so a bench that runs
  // away counts as broken.
  initial begin
    #50ms;
    $display("watchdog: the bench did not finish in 50 ms of simulated time");
    $finish;
  end

endmodule
