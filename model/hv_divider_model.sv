// Resistive divider from HV to the comparator's tap, with the level trim.
`timescale 1ns / 1ps

module hv_divider_model #(
    parameter real RATIO      = 6.0 / 35.0,  // tap over HV, at code 00
    parameter real RESISTANCE = 28.0e6       // Ohm, HV to VSS, at code 00
) (
    input  real        hv,
    input  logic [2:0] raise,
    output real        tap,
    output real        current
);

  // LEVEL TRIM
  // Each raise bit adds 0.25 V to 6.5 V, so code 00 (raise 011) is 7.0 V.
  // The trim switches short units at the ground end of the lower leg, so the
  // upper leg keeps its resistance and the ratio moves with the level.
  real level, ratio, resistance;

  assign level      = 6.5 + 0.25 * $countones(raise);
  assign ratio      = RATIO * 7.0 / level;
  assign resistance = RESISTANCE * (1.0 - RATIO) / (1.0 - ratio);

  assign tap     = ratio * hv;
  assign current = hv / resistance;

endmodule
