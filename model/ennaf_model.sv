`timescale 1ns / 1ps
module ennaf_model (
  input  logic       sample,
  input  logic [9:0] code,
  input  logic       cal,
  input  logic       calhigh,
  input  logic       cireset,
  input  logic       compare,
  input  logic [4:0] trim,
  input  logic       ratio8,
  input  logic       ratio16,
  output logic       decision,
  output real        out
);

  // parameters of one corner from the block runs, set by ennaf_params.svh
  real vrefh, vrefl, vmid;
  real cs;                  // bus in a share, with the share network attached
  real cdac;                // dac array as seen from the bus
  real offset;              // comparator, referred to its input
  real dac_offset = 0.0;    // bus after phase 1 at full scale, less vrefh
  real unit_msb [0:30];     // relative weights
  real unit_lsb [0:4];
  real ci [0:2][0:2][0:31]; // bank, ratio 4 8 16, trim code
  real charge [0:2][0:4];   // bank, level 0.2 0.4 0.6 0.8 1.0 V: net charge a share leaves

  // bench hooks, neutral unless a testbench moves them
  real ci_scale = 1.0;
  real offset_shift = 0.0;

  real bus;
  real level [0:2];
  logic reset_on = 1'b1;

  initial begin
    foreach (unit_msb[i]) unit_msb[i] = 1.0;
    foreach (unit_lsb[j]) unit_lsb[j] = 1.0;
    `include "ennaf_params.svh"
    bus = vrefl;
    foreach (level[k]) level[k] = vrefl;
    out = vrefl;
    decision = 1'b0;
  end

  // bus after phase 1: vrefh less the charge of every unit whose plate returns from vrefh, and the
  // charge that the precharge switch leaves as it opens
  function automatic real dac_level(input logic [9:0] word);
    real weight = 0.0;
    for (int i = 0; i < 31; i++)
      if (i >= word[9:5]) weight += 32.0 * unit_msb[i];
    for (int j = 0; j < 5; j++)
      if (!word[j]) weight += (1 << j) * unit_lsb[j];
    return vrefh + dac_offset - (vrefh - vrefl) * cdac * weight / 1023.0 / cs;
  endfunction

  // select-gate charge, the quartic through the five levels
  function automatic real gate_charge(input int bank, input real v);
    real total = 0.0;
    real term;
    for (int i = 0; i < 5; i++) begin
      term = charge[bank][i];
      for (int j = 0; j < 5; j++)
        if (j != i) term *= (v - (0.2 + 0.2 * j)) / (0.2 * (i - j));
      total += term;
    end
    return total;
  endfunction

  function automatic int ratio_index();
    return ratio16 ? 2 : (ratio8 ? 1 : 0);
  endfunction

  // (Ci v + Cs vbus + q(v)) / (Ci + Cs), or vrefl while the reset holds every Ci
  task automatic share(input int bank);
    real c, mixed;
    c = ci[bank][ratio_index()][trim] * ci_scale;
    mixed = (c * level[bank] + cs * bus) / (c + cs);
    mixed += gate_charge(bank, mixed) / (c + cs);
    if (reset_on) mixed = vrefl;
    level[bank] = mixed;
    bus = mixed;
  endtask

  // phase 1 and the share into ci1; the comparator reads ci3 as left by phase 4
  always @(negedge sample) begin
    if (compare) decision <= (level[2] > vmid + offset + offset_shift);
    reset_on = cireset;
    if (reset_on) foreach (level[k]) level[k] = vrefl;
    bus = dac_level(cal ? {10{calhigh}} : code);
    share(0);
  end

  // shares into ci2 and ci3 after the sample edge
  always @(posedge sample) begin
    share(1);
    share(2);
    out = level[2];
  end

endmodule
