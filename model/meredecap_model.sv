// Real-number model of the converter around the SAR logic. The clock samples one input pair a
// period from a file, the DAC, comparator and loop models close the conversion, and each code is
// written when DONE rises. The mode pins and the parameter file are given on the command line.

`timescale 1ns / 1fs

module meredecap_model;
  import model_parameters::*;

  localparam real Period = 200.0;
  localparam real TrackTime = 30.0;
  localparam real FirstRise = 40.0;

  logic       clk;
  logic       reset_n;
  logic [2:0] nc;
  logic [3:0] nd;
  logic       en;
  logic [9:0] dp;
  logic [9:0] dn;
  logic [9:0] dout;
  logic       done;
  logic       slow;
  logic       clkc;
  logic       outp;
  logic       outn;
  logic       cmprdy;
  logic       strobe;
  real        vin_p;
  real        vin_n;
  real        top_p;
  real        top_n;
  real        vref_node;

  real        inputs_p[$];
  real        inputs_n[$];
  real        slopes[$];
  real        sampler[6];
  real        previous;
  integer     codes_file;
  integer     written;
  integer     cut_count;

  sar_logic logic_core (
      .CLK(clk),
      .RST_N(reset_n),
      .CMPRDY(cmprdy),
      .OUTP(outp),
      .OUTN(outn),
      .NC(nc),
      .ND(nd),
      .EN(en),
      .DP(dp),
      .DN(dn),
      .DOUT(dout),
      .DONE(done),
      .SLOW(slow)
  );

  dac_model dac (
      .CLK(clk),
      .DP(dp),
      .DN(dn),
      .STROBE(strobe),
      .vin_p(vin_p),
      .vin_n(vin_n),
      .top_p(top_p),
      .top_n(top_n),
      .vref_node(vref_node)
  );

  comparator_model comparator (
      .CLKC(clkc),
      .top_p(top_p),
      .top_n(top_n),
      .OUTP(outp),
      .OUTN(outn),
      .CMPRDY(cmprdy)
  );

  loop_model loop (
      .EN(en),
      .CMPRDY(cmprdy),
      .SLOW(slow),
      .CLKC(clkc)
  );

  assign strobe = clkc;

  // inputs
  initial begin
    string path;
    integer file;
    integer count;
    real value_p;
    real value_n;
    real value_slope;
    integer mode_value;

    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model: no +inputs=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %f\n", value_p, value_n, value_slope);
      if (count != 3) $fatal(1, "model: unparsed line in %s", path);
      inputs_p.push_back(value_p);
      inputs_n.push_back(value_n);
      slopes.push_back(value_slope);
    end
    $fclose(file);
    if (inputs_p.size() == 0) $fatal(1, "model: no inputs in %s", path);

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "model: no +codes=FILE given");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "model: cannot write %s", path);

    if (!$value$plusargs("nc=%d", mode_value)) $fatal(1, "model: no +nc= given");
    nc = mode_value[2:0];
    if (!$value$plusargs("nd=%d", mode_value)) $fatal(1, "model: no +nd= given");
    nd = mode_value[3:0];

    sampler[0] = parameter_value("sampler_a2");
    sampler[1] = parameter_value("sampler_a3");
    sampler[2] = parameter_value("sampler_t0_ns");
    sampler[3] = parameter_value("sampler_t1_ns");
    sampler[4] = parameter_value("sampler_t2_ns");
    sampler[5] = parameter_value("sampler_memory");
  end

  // What the sampling switches and the attenuating plates' input gates add to the held
  // differential, referred to the input, from the sampler deck at the same corner.
  function automatic real sampler_error(input real level, input real slope, input real earlier);
    return sampler[0] * level * level + sampler[1] * level * level * level
           + slope * (sampler[2] + sampler[3] * level + sampler[4] * level * level)
           + sampler[5] * earlier;
  endfunction

  // clock, reset and the input held for each track phase
  initial begin
    written = 0;
    cut_count = 0;
    clk = 1'b0;
    reset_n = 1'b0;
    vin_p = 0.5;
    vin_n = 0.5;
    previous = 0.0;
    #(FirstRise - 20.0) reset_n = 1'b1;
    #20.0;
    forever begin
      real level;
      real error;
      level = inputs_p[0] - inputs_n[0];
      error = sampler_error(level, slopes[0], previous);
      previous = level;
      vin_p = inputs_p[0] + error / 2;
      vin_n = inputs_n[0] - error / 2;
      clk = 1'b1;
      #(TrackTime) clk = 1'b0;
      void'(inputs_p.pop_front());
      void'(inputs_n.pop_front());
      void'(slopes.pop_front());
      #(Period - TrackTime);
      if (inputs_p.size() == 0) begin
        // one more rising CLK edge, which ends the last conversion if it is still running
        clk = 1'b1;
        #(1.0);
        break;
      end
    end
    $fclose(codes_file);
    $display("model: codes %0d cut %0d evaluations %0d", written, cut_count, comparator.evaluations);
    $finish;
  end

  always @(posedge done) begin
    $fwrite(codes_file, "%0d\n", dout);
    written = written + 1;
  end

  always @(posedge logic_core.cut) cut_count = cut_count + 1;

endmodule
