// Comparator with a threshold referred to its input and a transport delay for each edge.
`timescale 1ns / 1ps

module hv_comp_model #(
    parameter real OFFSET        = 0.0,       // V, trip point of the tap against VREF
    parameter real DELAY_NS      = 60.0,      // rising, at 10 mV overdrive
    parameter real DELAY_FALL_NS = DELAY_NS,  // falling, at 10 mV overdrive
    parameter real CURRENT       = 1.0e-6,    // A, supply current with the bias on
    parameter real INPUT_ON      = 0.43       // V, tap level that trips CMP with VREF at 0 V
) (
    input  logic enable,
    input  real  tap,
    input  real  vref,
    output logic cmp,
    output real  supply
);

  logic   decision;
  longint changes = 0;  // of the decision so far
  longint shown   = 0;  // the latest change that has reached CMP
  longint due;          // 2 x change number + value, when its delay runs out

  // With VREF below the pair's input range, the tap device alone turns the
  // output over once the tap passes about its threshold voltage.
  assign decision = enable && (tap - vref > OFFSET) && (tap > INPUT_ON);
  assign supply   = enable ? CURRENT : 0.0;

  initial cmp = 1'b0;

  // A rise that comes out before an earlier, slower fall overtakes it, and the
  // fall is dropped. With equal delays every change passes in order.
  always @(decision) begin
    changes += 1;
    due <= #(decision ? DELAY_NS : DELAY_FALL_NS) 2 * changes + decision;
  end

  always @(due) begin
    if (due / 2 > shown) begin
      shown = due / 2;
      cmp   = due % 2;
    end
  end

endmodule
