// Discharge switch as an on-resistance to VSS.
`timescale 1ns / 1ps

module hv_discharge_model #(
    parameter real ON_RESISTANCE = 10.0e3  // Ohm, from the sink current at HV = 1.0 V
) (
    input  logic gate,
    input  real  hv,
    output real  current
);

  // The device saturates above a few volts, so the model discharges faster
  // than the transistor from 7 V. Only the last volt sets the discharge time
  // to 1.0 V closely.
  assign current = gate ? hv / ON_RESISTANCE : 0.0;

endmodule
