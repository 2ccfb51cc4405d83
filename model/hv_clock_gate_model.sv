// Clock gate of the macro: the kit's dfrtn, and2b, dlclkp and and2 as logic.
`timescale 1ns / 1ps

module hv_clock_gate_model (
    input  logic clk,
    input  logic pump_allow,
    input  logic cmp,
    input  logic rst_n,
    output logic clkp
);

  logic cmp_sampled, gate, latched;

  // dfrtn flop, CMP on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_sampled <= 1'b0;
    else        cmp_sampled <= cmp;
  end

  // and2b
  assign gate = pump_allow & ~cmp_sampled;

  initial latched = 1'b0;

  // dlclkp latch, open while the clock is low
  always_latch begin
    if (!clk) latched = gate;
  end

  // and2 after the latch
  assign clkp = clk & latched & pump_allow;

endmodule
