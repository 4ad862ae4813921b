// Comparator with its ready detector: offset and seeded Gaussian noise at each clock edge, and a
// decision that comes sooner at a low common mode and a large input, as the loop bench shows

`timescale 1ns / 1fs

module comparator_model
  import model_parameters::*;
(
    input  logic CLKC,
    input  real  top_p,
    input  real  top_n,
    output logic OUTP,
    output logic OUTN,
    output logic CMPRDY
);

  real offset;
  real noise_rms;
  real decision_delay;
  real reset_delay;
  real cycle_high;
  real cycle_mid;
  real cycle_low;
  real cycle_per_neper;
  integer seed;
  logic decision;
  integer evaluations;

  initial begin
    offset = parameter_value("offset_v");
    noise_rms = parameter_value("noise_rms_v") * parameter_value("noise_on");
    decision_delay = parameter_value("decision_ns");
    reset_delay = parameter_value("reset_ns");
    cycle_high = parameter_value("cycle_ns");
    cycle_mid = parameter_value("cycle_mid_ns");
    cycle_low = parameter_value("cycle_low_ns");
    cycle_per_neper = parameter_value("cycle_ln_ns");
    seed = $rtoi(parameter_value("seed"));
    evaluations = 0;
    OUTP = 1'b0;
    OUTN = 1'b0;
    CMPRDY = 1'b0;
  end

  // Loop cycle against the plates' common mode, from the loop bench at 0.55, 0.30 and 0.05 V and
  // a 1.92 mV input, and against the input's size, from 1.92 mV and 60 mV at 0.30 V. The change
  // goes into the decision, since the rest of the loop does not depend on the input.
  function automatic real decision_time(input real common, input real size);
    real cycle;
    real bounded;
    if (common >= 0.55) cycle = cycle_high;
    else if (common >= 0.30) cycle = cycle_mid + (cycle_high - cycle_mid) * (common - 0.30) / 0.25;
    else if (common >= 0.05) cycle = cycle_low + (cycle_mid - cycle_low) * (common - 0.05) / 0.25;
    else cycle = cycle_low;
    bounded = size < 0.2e-3 ? 0.2e-3 : (size > 60e-3 ? 60e-3 : size);
    cycle = cycle + cycle_per_neper * $ln(bounded / 1.92e-3);
    return decision_delay + cycle - cycle_high > 0.05 ? decision_delay + cycle - cycle_high : 0.05;
  endfunction

  // The plates are read just after the edge, so that the DAC model has brought them up to date.
  always @(posedge CLKC) begin
    real difference;
    #1e-6;
    difference = top_p - top_n - offset + noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    decision = difference > 0.0;
    evaluations = evaluations + 1;
    #(decision_time((top_p + top_n) / 2, difference > 0.0 ? difference : -difference));
    if (CLKC) begin
      OUTP = decision;
      OUTN = !decision;
      #0.05 CMPRDY = 1'b1;
    end
  end

  always @(negedge CLKC) begin
    #(reset_delay);
    OUTP = 1'b0;
    OUTN = 1'b0;
    CMPRDY = 1'b0;
  end

endmodule
