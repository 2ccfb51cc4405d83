// Reset test of the sequencer, every output known after RST_N and at its reset value in reset, from each state of the other inputs.
`timescale 1ns / 1ps

module hv_seq_reset;

  // SETTINGS
  localparam real PERIOD     = 250.0;
  localparam real START_NS   = 1.0;
  localparam real RELEASE_NS = 4.3 * PERIOD;  // off the clock edges
  localparam int  SAMPLES    = 8;             // one a period after the release
  localparam int  CLOCK_LOW = 0, CLOCK_HIGH = 1, CLOCK_RUNNING = 2;

  // RESET VALUES
  // pump_enable, cmp_enable, discharge, hv_ok and timeout, then raise at code 00
  localparam logic [4:0] FLAGS_RESET = 5'b00100;
  localparam logic [2:0] RAISE_RESET = 3'b011;

  // CHECKS
  // Every output is checked for unknown bits at each sample, and against its
  // reset value at the samples taken in reset.
  int checks = 0, unknown = 0, value_checks = 0, wrong = 0;

  task automatic sample(input string name, input string when, input bit in_reset, input logic [4:0] flags,
                        input logic [2:0] raise);
    string labels [5];
    logic  level, expected;
    labels = '{"pump_enable", "cmp_enable", "discharge", "hv_ok", "timeout"};
    for (int i = 0; i < 5; i++) begin
      // Icarus reads $isunknown of a bit select with a variable index as 1,
      // so each bit is copied out first.
      level = flags[4 - i];
      expected = FLAGS_RESET[4 - i];
      checks++;
      if ($isunknown(level)) begin
        unknown++;
        $display("UNKNOWN %s: %s is %b %s", name, labels[i], level, when);
      end
      if (in_reset) begin
        value_checks++;
        if (level !== expected) begin
          wrong++;
          $display("WRONG %s: %s is %b %s, expected %b", name, labels[i], level, when, expected);
        end
      end
    end
    checks++;
    if ($isunknown(raise)) begin
      unknown++;
      $display("UNKNOWN %s: raise is %b %s", name, raise, when);
    end
    if (in_reset) begin
      value_checks++;
      if (raise !== RAISE_RESET) begin
        wrong++;
        $display("WRONG %s: raise is %b %s, expected %b", name, raise, when, RAISE_RESET);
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
      for (genvar trim_code = 0; trim_code < 4; trim_code++) begin : trim_state
        for (genvar mode = 0; mode < 3; mode++) begin : clock_state
          logic       clk, rst_n, en, cmp;
          logic [1:0] trim;
          logic       pump_enable, cmp_enable, discharge, hv_ok, timeout;
          logic [2:0] raise;
          string      name;

          hv_seq sequencer (
              .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .trim(trim),
              .pump_enable(pump_enable), .cmp_enable(cmp_enable), .discharge(discharge),
              .hv_ok(hv_ok), .timeout(timeout), .raise(raise)
          );

          if (mode == CLOCK_RUNNING) begin : clock
            always #(PERIOD / 2) if (!$isunknown(clk)) clk = ~clk;
          end

          initial begin
            name = $sformatf("EN %0d, CMP %0d, TRIM %02b, clock %s", en_level, cmp_level, 2'(trim_code),
                             clock_name(mode));
            #(START_NS);
            rst_n = 1'b0;
            en    = 1'(en_level);
            cmp   = 1'(cmp_level);
            trim  = 2'(trim_code);
            clk   = (mode == CLOCK_HIGH);
            #(RELEASE_NS - START_NS - PERIOD);
            sample(name, "in reset", 1'b1, {pump_enable, cmp_enable, discharge, hv_ok, timeout}, raise);
            #(PERIOD);
            rst_n = 1'b1;
            #0.001;
            sample(name, "at the release", 1'b0, {pump_enable, cmp_enable, discharge, hv_ok, timeout}, raise);
            for (int i = 1; i <= SAMPLES; i++) begin
              #(PERIOD);
              sample(name, $sformatf("%0d periods after the release", i), 1'b0,
                     {pump_enable, cmp_enable, discharge, hv_ok, timeout}, raise);
            end
            // A second reset, from whatever state the first release reached
            rst_n = 1'b0;
            #0.001;
            sample(name, "in the second reset", 1'b1, {pump_enable, cmp_enable, discharge, hv_ok, timeout}, raise);
            #(PERIOD);
            rst_n = 1'b1;
            #(PERIOD);
            sample(name, "after the second reset", 1'b0, {pump_enable, cmp_enable, discharge, hv_ok, timeout},
                   raise);
          end
        end
      end
    end
  end

  initial begin
    #(RELEASE_NS + (SAMPLES + 3) * PERIOD);
    $display("SUMMARY reset checks %0d unknown_outputs %0d value_checks %0d wrong_values %0d",
             checks, unknown, value_checks, wrong);
    $finish;
  end

endmodule
