// Edges of the comparator model for a tap stepped about VREF, one line a change of CMP.
`timescale 1ns / 1ps

module comparator_delays;

  real  tap = 1.0, supply;
  logic cmp;

  hv_comp_model #(.OFFSET(0.0), .DELAY_NS(40.0), .DELAY_FALL_NS(100.0)) comparator (
      .enable(1'b1), .tap(tap), .vref(1.2), .cmp(cmp), .supply(supply)
  );

  always @(cmp) $display("cmp %0d at %0.1f", cmp, $realtime);

  // STEPS
  // Above at 1000, below at 2000, above at 3000, a 30 ns dip at 4000 that the
  // rise after it overtakes, below at 5000, and a 20 ns pulse at 6000 that
  // passes, stretched by the longer fall.
  initial begin
    #1000 tap = 1.3;
    #1000 tap = 1.1;
    #1000 tap = 1.3;
    #1000 tap = 1.1;
    #30   tap = 1.3;
    #970  tap = 1.1;
    #1000 tap = 1.3;
    #20   tap = 1.1;
    #1000 $finish;
  end

endmodule
