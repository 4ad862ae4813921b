// Charge-balance model of the differential DAC and the internal reference node. Each top plate
// floats from the sampling edge and moves by the ratio of every unit group (C over the whole
// top-plate capacitance, parasitics included) times the move of its bottom plate. The internal
// VREF node is the decoupling array behind Ro, and every bottom-plate move shares charge with it
// at once and then recovers exponentially with the capacitance that the node sees in that state.

`timescale 1ns / 1fs

module dac_model
  import model_parameters::*;
(
    input  logic       CLK,
    input  logic [9:0] DP,
    input  logic [9:0] DN,
    input  logic       STROBE,
    input  real        vin_p,
    input  real        vin_n,
    output real        top_p,
    output real        top_n,
    output real        vref_node
);

  localparam int Sides = 2;
  localparam int Bits = 10;
  localparam int OnReference = 0;
  localparam int OnGround = 1;
  localparam int Held = 2;

  // parameters
  real vref_source;
  real resistance;
  real decoupling;
  real ratio[Sides][Bits];
  real total[Sides];
  real bottom_parasitic[Sides][Bits];
  real coupling[Sides*Bits][Sides*Bits];
  int pair_count;
  int pair_side[Sides*Bits*Bits][2];
  int pair_bit[Sides*Bits*Bits][2];
  real pair_capacitance[Sides*Bits*Bits];
  real logic_delay;
  real sampling_rms;
  integer seed;

  // state
  integer mode[Sides][Bits];
  real held[Sides][Bits];
  real held_charge[Sides][Bits];
  real bottom_at_sample[Sides][Bits];
  real top_at_sample[Sides];
  logic floating;
  real vref;
  real last_time;
  real join_voltage;
  real sample_p;
  real sample_n;

  integer next_mode[Sides][Bits];
  real next_held[Sides][Bits];

  logic [9:0] dp_late;
  logic [9:0] dn_late;

  logic attenuation_on;

  function automatic logic attenuating(input int bit_index);
    return attenuation_on && (bit_index == 7 || bit_index == 6);
  endfunction

  function automatic real bottom(input int side, input int bit_index, input real reference);
    case (mode[side][bit_index])
      OnReference: return reference;
      OnGround: return 0.0;
      default: return held[side][bit_index];
    endcase
  endfunction

  // Each top plate is an affine function of the reference node, offset + slope * VREF, and the
  // net's charge follows from those terms. They change only when a plate changes mode.
  real slope[Sides];
  real offset[Sides];
  real on_reference[Sides];
  real parasitic_on_reference[Sides];
  real net_capacitance;
  real net_offset;

  task automatic refresh();
    net_capacitance = decoupling;
    net_offset = 0.0;
    for (int s = 0; s < Sides; s++) begin
      slope[s] = 0.0;
      offset[s] = top_at_sample[s];
      on_reference[s] = 0.0;
      parasitic_on_reference[s] = 0.0;
      for (int k = 0; k < Bits; k++) begin
        offset[s] -= ratio[s][k] * bottom_at_sample[s][k];
        case (mode[s][k])
          OnReference: begin
            slope[s] += ratio[s][k];
            on_reference[s] += ratio[s][k] * total[s];
            parasitic_on_reference[s] += bottom_parasitic[s][k];
          end
          OnGround: ;
          default: offset[s] += ratio[s][k] * held[s][k];
        endcase
      end
      if (!floating) begin
        slope[s] = 0.0;
        offset[s] = s == 0 ? vin_p : vin_n;
      end
      net_capacitance += on_reference[s] * (1.0 - slope[s]) + parasitic_on_reference[s];
      net_offset -= on_reference[s] * offset[s];
    end

    // wiring between bottom plates, where one end is on the reference net and the other is not
    for (int i = 0; i < pair_count; i++) begin
      logic first_on;
      logic second_on;
      first_on = mode[pair_side[i][0]][pair_bit[i][0]] == OnReference;
      second_on = mode[pair_side[i][1]][pair_bit[i][1]] == OnReference;
      if (first_on != second_on) begin
        net_capacitance += pair_capacitance[i];
        net_offset -= pair_capacitance[i] * (first_on ? bottom(pair_side[i][1], pair_bit[i][1], 0.0)
                                                      : bottom(pair_side[i][0], pair_bit[i][0], 0.0));
      end
    end
  endtask

  function automatic real top(input int side, input real reference);
    return offset[side] + slope[side] * reference;
  endfunction

  function automatic real net_charge(input real reference);
    return net_offset + net_capacitance * reference;
  endfunction

  // Charge that one bottom-plate node carries now: plate, parasitic and the wiring to the other
  // bottom plates. A joined attenuating plate keeps the charge that its plate and parasitic took
  // at the sampling edge, where its plate held none.
  function automatic real plate_charge(input int side, input int bit_index, input real reference);
    real level;
    real charge;
    int node;
    level = bottom(side, bit_index, reference);
    node = side * Bits + bit_index;
    if (floating && mode[side][bit_index] == Held) charge = held_charge[side][bit_index];
    else
      charge = ratio[side][bit_index] * total[side] * (level - top(side, reference))
               + bottom_parasitic[side][bit_index] * level;
    for (int b = 0; b < Sides * Bits; b++)
      if (coupling[node][b] != 0.0)
        charge += coupling[node][b] * (level - bottom(b / Bits, b % Bits, reference));
    return charge;
  endfunction

  task automatic advance();
    real now;
    now = $realtime * 1e-9;
    if (now > last_time)
      vref = vref_source + (vref - vref_source) * $exp(-(now - last_time) / (resistance * net_capacitance));
    last_time = now;
  endtask

  task automatic publish();
    top_p = top(0, vref);
    top_n = top(1, vref);
    vref_node = vref;
  endtask

  // Bring the reference node to the charge it must hold after a change of state.
  task automatic settle(input real target);
    refresh();
    vref = (target - net_offset) / net_capacitance;
    publish();
  endtask

  // Apply the bottom-plate modes in next_mode and next_held. Plates that leave the reference
  // net take their charge with them, and plates that join it bring theirs.
  task automatic switch_plates();
    real target;
    advance();
    target = net_charge(vref);
    for (int s = 0; s < Sides; s++)
      for (int k = 0; k < Bits; k++) begin
        if (mode[s][k] == OnReference && next_mode[s][k] != OnReference)
          target -= plate_charge(s, k, vref);
        if (mode[s][k] != OnReference && next_mode[s][k] == OnReference)
          target += plate_charge(s, k, vref);
      end
    for (int s = 0; s < Sides; s++)
      for (int k = 0; k < Bits; k++) begin
        mode[s][k] = next_mode[s][k];
        held[s][k] = next_held[s][k];
      end
    settle(target);
  endtask

  // Bottom-plate modes that the bits ask for. The attenuating plates follow the input in
  // track, are joined across the sides while they float, and reach the reference only once
  // decision 3 has set DP7 or DN7.
  task automatic apply_bits();
    logic [9:0] bits_high[Sides];
    logic driven;
    bits_high[0] = dp_late;
    bits_high[1] = dn_late;
    driven = dp_late[7] | dn_late[7];
    for (int s = 0; s < Sides; s++)
      for (int k = 0; k < Bits; k++) begin
        next_held[s][k] = held[s][k];
        if (bits_high[s][k]) next_mode[s][k] = OnGround;
        else if (!attenuating(k) || driven) next_mode[s][k] = OnReference;
        else begin
          next_mode[s][k] = Held;
          if (!floating) next_held[s][k] = s == 0 ? vin_p : vin_n;
          else if (mode[s][k] == Held) next_held[s][k] = held[s][k];
          else next_held[s][k] = bottom(s, k, vref);
        end
      end
    switch_plates();
  endtask

  initial begin
    real noise_scale;
    vref_source = parameter_value("vref_source");
    resistance = parameter_value("ro_ohm");
    decoupling = parameter_value("decoupling_f");
    logic_delay = parameter_value("logic_delay_ns");
    sampling_rms = parameter_value("sampling_rms_v");
    noise_scale = parameter_value("noise_on");
    attenuation_on = parameter_value("attenuation_on") != 0.0;
    seed = $rtoi(parameter_value("seed")) + 17;
    sampling_rms = sampling_rms * noise_scale;
    for (int s = 0; s < Sides; s++) begin
      total[s] = parameter_value(s == 0 ? "total_p_f" : "total_n_f");
      for (int k = 0; k < Bits; k++) begin
        ratio[s][k] = parameter_value($sformatf("ratio_%s%0d", s == 0 ? "p" : "n", k));
        bottom_parasitic[s][k] = parameter_value($sformatf("bottom_%s%0d_f", s == 0 ? "p" : "n", k));
      end
    end

    for (int a = 0; a < Sides * Bits; a++) begin
      coupling[a][a] = 0.0;
      for (int b = a + 1; b < Sides * Bits; b++) begin
        coupling[a][b] = parameter_value($sformatf("coupling_%s%0d_%s%0d_f", a < Bits ? "p" : "n",
                                                   a % Bits, b < Bits ? "p" : "n", b % Bits));
        coupling[b][a] = coupling[a][b];
      end
    end
    pair_count = 0;
    for (int a = 0; a < Sides * Bits; a++)
      for (int b = a + 1; b < Sides * Bits; b++)
        if (coupling[a][b] != 0.0) begin
          pair_side[pair_count][0] = a / Bits;
          pair_bit[pair_count][0] = a % Bits;
          pair_side[pair_count][1] = b / Bits;
          pair_bit[pair_count][1] = b % Bits;
          pair_capacitance[pair_count] = coupling[a][b];
          pair_count++;
        end

    // reset state, settled
    floating = 1'b0;
    vref = vref_source;
    last_time = 0.0;
    dp_late = '0;
    dn_late = '0;
    for (int s = 0; s < Sides; s++)
      for (int k = 0; k < Bits; k++) begin
        mode[s][k] = attenuating(k) ? Held : OnReference;
        held[s][k] = 0.5;
        held_charge[s][k] = 0.0;
        bottom_at_sample[s][k] = 0.0;
      end
    top_at_sample[0] = 0.0;
    top_at_sample[1] = 0.0;
    refresh();
    publish();
  end

  // logic and driver delay
  always @(DP) dp_late <= #(logic_delay) DP;
  always @(DN) dn_late <= #(logic_delay) DN;

  always @(dp_late or dn_late) apply_bits();

  // sampling edge
  always @(negedge CLK) begin
    real noise_p;
    real noise_n;
    real target;
    advance();
    target = net_charge(vref);
    noise_p = sampling_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    noise_n = sampling_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    for (int s = 0; s < Sides; s++)
      for (int k = 0; k < Bits; k++)
        bottom_at_sample[s][k] = bottom(s, k, vref);
    top_at_sample[0] = vin_p + noise_p;
    top_at_sample[1] = vin_n + noise_n;
    floating = 1'b1;
    join_voltage = 0.5 * (vin_p + vin_n);
    for (int s = 0; s < Sides; s++)
      for (int k = 6; k <= 7; k++)
        if (attenuating(k) && mode[s][k] == Held) begin
          held_charge[s][k] = bottom_parasitic[s][k] * held[s][k];
          held[s][k] = join_voltage;
        end
    settle(target);
  end

  // track: the switches drive the top plates and the attenuating plates follow the input
  always @(posedge CLK) begin
    real target;
    advance();
    target = net_charge(vref);
    floating = 1'b0;
    for (int s = 0; s < Sides; s++)
      for (int k = 6; k <= 7; k++)
        if (attenuating(k) && mode[s][k] == Held) held[s][k] = s == 0 ? vin_p : vin_n;
    settle(target);
  end

  always @(vin_p or vin_n)
    if (!floating) begin
      advance();
      for (int s = 0; s < Sides; s++)
        for (int k = 6; k <= 7; k++)
          if (attenuating(k) && mode[s][k] == Held) held[s][k] = s == 0 ? vin_p : vin_n;
      settle(net_charge(vref));
    end

  always @(posedge STROBE) begin
    advance();
    publish();
  end

endmodule
