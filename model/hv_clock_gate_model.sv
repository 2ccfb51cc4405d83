// Clock gate of the macro: the kit's and2b, dlclkp and and3 as logic.
`timescale 1ns / 1ps

module hv_clock_gate_model (
    input  logic clk,
    input  logic pump_allow,
    input  logic cmp,
    input  logic en,
    input  logic rst_n,
    output logic clkp
);

  logic gate, latched;

  assign gate = pump_allow & ~cmp;

  initial latched = 1'b0;

  // dlclkp latch, open while the clock is low
  always_latch begin
    if (!clk) latched = gate;
  end

  assign clkp = clk & latched & en & rst_n;

endmodule
