// Comparator with its ready detector: offset and seeded Gaussian noise at each clock edge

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
  integer seed;
  logic decision;
  integer evaluations;

  initial begin
    offset = parameter_value("offset_v");
    noise_rms = parameter_value("noise_rms_v") * parameter_value("noise_on");
    decision_delay = parameter_value("decision_ns");
    reset_delay = parameter_value("reset_ns");
    seed = $rtoi(parameter_value("seed"));
    evaluations = 0;
    OUTP = 1'b0;
    OUTN = 1'b0;
    CMPRDY = 1'b0;
  end

  // The plates are read just after the edge, so that the DAC model has brought them up to date.
  always @(posedge CLKC) begin
    real difference;
    #1e-6;
    difference = top_p - top_n - offset + noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    decision = difference > 0.0;
    evaluations = evaluations + 1;
    #(decision_delay);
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
