// Resistive divider from HV to the comparator's tap.
`timescale 1ns / 1ps

module hv_divider_model #(
    parameter real RATIO      = 6.0 / 35.0,  // tap over HV
    parameter real RESISTANCE = 28.0e6       // Ohm, HV to VSS
) (
    input  real hv,
    output real tap,
    output real current
);

  assign tap     = RATIO * hv;
  assign current = hv / RESISTANCE;

endmodule
