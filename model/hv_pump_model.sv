// Charge pump as the lower of two load lines, each Voc behind Rout, charged in clock half periods.
`timescale 1ns / 1ps

module hv_pump_model #(
    parameter real OPEN_VOLTAGE      = 13.0,    // V, Voc with the clock always on
    parameter real OUTPUT_RESISTANCE = 1.0e6,   // Ohm, Rout = N / (2 f C)
    // Below a knee near 8 V the transistor pump delivers less than the
    // light-load line promises, 8.3 uA against 14 uA with HV held at 3.5 V at
    // tt. A second line, through HV held at the target and at half of it,
    // takes over there. By default the two lines are one.
    parameter real HEAVY_OPEN_VOLTAGE      = OPEN_VOLTAGE,       // V
    parameter real HEAVY_OUTPUT_RESISTANCE = OUTPUT_RESISTANCE,  // Ohm
    parameter real QUIESCENT_CURRENT = 2.0e-6,  // A, supply current at zero output current
    parameter real CURRENT_GAIN      = 7.0,     // supply current per output current, N + 1 when ideal
    // Each line has a supply line of its own, the heavy one through the same
    // held points.
    parameter real HEAVY_QUIESCENT_CURRENT = QUIESCENT_CURRENT,  // A
    parameter real HEAVY_CURRENT_GAIN      = CURRENT_GAIN,
    parameter real CLOCK_NS          = 250.0
) (
    input  logic clkp,     // gated pump clock
    input  real  hv,       // output node
    output real  current,  // into the output node
    output real  supply,   // from VDD
    output logic pumping   // from an edge to half a period after the last
);

  // Each edge of the gated clock moves one half period of charge, because the
  // two branches of every stage transfer on opposite edges.
  real    half_period_ns = CLOCK_NS / 2.0;
  longint edge_count = 0;
  longint expired    = 0;
  real    light, heavy;

  initial begin
    current = 0.0;
    supply  = 0.0;
    pumping = 1'b0;
  end

  always @(posedge clkp or negedge clkp) begin
    edge_count += 1;
    pumping = 1'b1;
    light   = (OPEN_VOLTAGE - hv) / OUTPUT_RESISTANCE;
    heavy   = (HEAVY_OPEN_VOLTAGE - hv) / HEAVY_OUTPUT_RESISTANCE;
    if (light < heavy) begin
      current = light > 0.0 ? light : 0.0;
      supply  = QUIESCENT_CURRENT + CURRENT_GAIN * current;
    end else begin
      current = heavy > 0.0 ? heavy : 0.0;
      supply  = HEAVY_QUIESCENT_CURRENT + HEAVY_CURRENT_GAIN * current;
    end
    expired <= #(half_period_ns) edge_count;
  end

  // The charge stops half a period after the last edge of a burst.
  always @(expired) begin
    if (expired == edge_count) begin
      current = 0.0;
      supply  = 0.0;
      pumping = 1'b0;
    end
  end

endmodule
