// Behavioural differential DAC for the logic testbench, in LSB of the differential input

`timescale 1ns / 1ps

module sar_dac_model (
    input  logic [9:0] DP,
    input  logic [9:0] DN,
    output int         drop_p,
    output int         drop_n
);

  // Step of each DAC bit. Bit 3 is the redundant 8-LSB unit.
  function automatic int step(input int bit_index);
    case (bit_index)
      9:       return 256;
      8:       return 128;
      7:       return 64;
      6:       return 32;
      5:       return 16;
      4:       return 8;
      3:       return 8;
      2:       return 4;
      1:       return 2;
      0:       return 1;
      default: return 0;
    endcase
  endfunction

  // A bit switched to VSS pulls its own side's top plate down by its step. An unknown bit moves
  // nothing here, because the testbench counts unknown outputs on its own.
  always_comb begin
    drop_p = 0;
    drop_n = 0;
    for (int b = 0; b < 10; b++) begin
      if (DP[b] === 1'b1) drop_p = drop_p + step(b);
      if (DN[b] === 1'b1) drop_n = drop_n + step(b);
    end
  end

endmodule
