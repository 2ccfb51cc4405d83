// Reset test of the sequencer: every output known after RST_N, from each state of the other inputs.
`timescale 1ns / 1ps

module hv_seq_reset;

  // SETTINGS
  localparam real PERIOD     = 250.0;
  localparam real START_NS   = 1.0;
  localparam real RELEASE_NS = 4.3 * PERIOD;  // off the clock edges
  localparam int  SAMPLES    = 8;             // one a period after the release
  localparam int  CLOCK_LOW = 0, CLOCK_HIGH = 1, CLOCK_RUNNING = 2;

  // CHECKS
  int checks = 0, unknown = 0;

  task automatic sample(input string name, input string when, input logic [4:0] outputs);
    string labels [5];
    logic  level;
    labels = '{"pump_enable", "cmp_enable", "discharge", "hv_ok", "timeout"};
    for (int i = 0; i < 5; i++) begin
      // Icarus reads $isunknown of a bit select with a variable index as 1,
      // so each bit is copied out first.
      level = outputs[4 - i];
      checks++;
      if ($isunknown(level)) begin
        unknown++;
        $display("UNKNOWN %s: %s is %b %s", name, labels[i], level, when);
      end
    end
  endtask

  function automatic string clock_name(input int mode);
    case (mode)
      CLOCK_LOW:  return "held low";
      CLOCK_HIGH: return "held high";
      default:    return "running";
    endcase
  endfunction

  // ONE SEQUENCER FOR EACH INPUT STATE
  // Inputs start unknown and take their levels at START_NS, so that the fall
  // of RST_N is an event and no race at time 0 stands in for a reset.
  for (genvar en_level = 0; en_level < 2; en_level++) begin : en_state
    for (genvar cmp_level = 0; cmp_level < 2; cmp_level++) begin : cmp_state
      for (genvar mode = 0; mode < 3; mode++) begin : clock_state
        logic  clk, rst_n, en, cmp;
        logic  pump_enable, cmp_enable, discharge, hv_ok, timeout;
        string name;

        hv_seq sequencer (
            .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
            .pump_enable(pump_enable), .cmp_enable(cmp_enable), .discharge(discharge),
            .hv_ok(hv_ok), .timeout(timeout)
        );

        if (mode == CLOCK_RUNNING) begin : clock
          always #(PERIOD / 2) if (!$isunknown(clk)) clk = ~clk;
        end

        initial begin
          name = $sformatf("EN %0d, CMP %0d, clock %s", en_level, cmp_level, clock_name(mode));
          #(START_NS);
          rst_n = 1'b0;
          en    = 1'(en_level);
          cmp   = 1'(cmp_level);
          clk   = (mode == CLOCK_HIGH);
          #(RELEASE_NS - START_NS - PERIOD);
          sample(name, "in reset", {pump_enable, cmp_enable, discharge, hv_ok, timeout});
          #(PERIOD);
          rst_n = 1'b1;
          #0.001;
          sample(name, "at the release", {pump_enable, cmp_enable, discharge, hv_ok, timeout});
          for (int i = 1; i <= SAMPLES; i++) begin
            #(PERIOD);
            sample(name, $sformatf("%0d periods after the release", i),
                   {pump_enable, cmp_enable, discharge, hv_ok, timeout});
          end
          // A second reset, from whatever state the first release reached
          rst_n = 1'b0;
          #0.001;
          sample(name, "in the second reset", {pump_enable, cmp_enable, discharge, hv_ok, timeout});
          #(PERIOD);
          rst_n = 1'b1;
          #(PERIOD);
          sample(name, "after the second reset", {pump_enable, cmp_enable, discharge, hv_ok, timeout});
        end
      end
    end
  end

  initial begin
    #(RELEASE_NS + (SAMPLES + 3) * PERIOD);
    $display("SUMMARY reset checks %0d unknown_outputs %0d", checks, unknown);
    $finish;
  end

endmodule
