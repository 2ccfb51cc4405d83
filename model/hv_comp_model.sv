// Comparator with a threshold referred to its input and one transport delay.
`timescale 1ns / 1ps

module hv_comp_model #(
    parameter real OFFSET   = 0.0,    // V, trip point of the tap against VREF
    parameter real DELAY_NS = 60.0,   // at 10 mV overdrive, both edges
    parameter real CURRENT  = 1.0e-6, // A, supply current with the bias on
    parameter real INPUT_ON = 0.43    // V, tap level that trips CMP with VREF at 0 V
) (
    input  logic enable,
    input  real  tap,
    input  real  vref,
    output logic cmp,
    output real  supply
);

  logic decision;

  // With VREF below the pair's input range, the tap device alone turns the
  // output over once the tap passes about its threshold voltage.
  assign decision = enable && (tap - vref > OFFSET) && (tap > INPUT_ON);
  assign supply   = enable ? CURRENT : 0.0;

  initial cmp = 1'b0;

  always @(decision) cmp <= #(DELAY_NS) decision;

endmodule
