// Cycle bench of the real-number model, with the timing of the transistor cycle deck or a train of writes.
`timescale 1ns / 1ps

module model_cycle #(
    // PUMP
    parameter real OPEN_VOLTAGE       = 11.4,
    parameter real OUTPUT_RESISTANCE  = 0.67e6,
    parameter real QUIESCENT_CURRENT  = 10.0e-6,
    parameter real CURRENT_GAIN       = 6.0,
    parameter real HEAVY_OPEN_VOLTAGE      = OPEN_VOLTAGE,
    parameter real HEAVY_OUTPUT_RESISTANCE = OUTPUT_RESISTANCE,
    parameter real HEAVY_QUIESCENT_CURRENT = QUIESCENT_CURRENT,
    parameter real HEAVY_CURRENT_GAIN      = CURRENT_GAIN,
    parameter real STORED_CAPACITANCE = 4.0e-12,
    parameter real IDLE_CAPACITANCE   = STORED_CAPACITANCE,
    // COMPARATOR
    parameter real OFFSET             = 0.0,
    parameter real DELAY_NS           = 45.0,
    parameter real DELAY_FALL_NS      = DELAY_NS,
    parameter real COMPARATOR_CURRENT = 1.0e-6,
    parameter real INPUT_ON           = 0.43,
    parameter real GATE_CURRENT       = 0.0,
    // DIVIDER AND DISCHARGE
    parameter real RATIO              = 6.0 / 35.0,
    parameter real DIVIDER_RESISTANCE = 28.0e6,
    parameter real DIVIDER_CAPACITANCE = 0.0,
    parameter real ON_RESISTANCE      = 10.0e3,
    // CONDITIONS
    parameter real VDD                = 1.8,
    parameter real VREF               = 1.2,
    parameter real ILOAD              = 1.0e-6,
    parameter real CLOAD              = 10.0e-12,
    // TIMING
    parameter int  CLOCK_NS           = 250,
    parameter real RESET_NS           = 200.0,
    parameter real ENABLE_NS          = 500.0,
    parameter real DISABLE_NS         = 50_000.0,
    parameter real STOP_NS            = 56_000.0,
    parameter real RAMP_NS            = 1_000.0,
    // TRAIN OF WRITES
    // WRITES enable pulses, one every WRITE_NS, each with the timing above.
    parameter int  WRITES             = 1,
    parameter real WRITE_NS           = STOP_NS
);

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic hv_ok, timeout, cmp, clkp;
  real  hv, supply_current, load_current;

  // DEVICE UNDER TEST
  hv_model #(
      .OPEN_VOLTAGE(OPEN_VOLTAGE), .OUTPUT_RESISTANCE(OUTPUT_RESISTANCE),
      .QUIESCENT_CURRENT(QUIESCENT_CURRENT), .CURRENT_GAIN(CURRENT_GAIN),
      .HEAVY_OPEN_VOLTAGE(HEAVY_OPEN_VOLTAGE), .HEAVY_OUTPUT_RESISTANCE(HEAVY_OUTPUT_RESISTANCE),
      .HEAVY_QUIESCENT_CURRENT(HEAVY_QUIESCENT_CURRENT), .HEAVY_CURRENT_GAIN(HEAVY_CURRENT_GAIN),
      .STORED_CAPACITANCE(STORED_CAPACITANCE), .IDLE_CAPACITANCE(IDLE_CAPACITANCE),
      .OFFSET(OFFSET), .DELAY_NS(DELAY_NS), .DELAY_FALL_NS(DELAY_FALL_NS), .COMPARATOR_CURRENT(COMPARATOR_CURRENT),
      .INPUT_ON(INPUT_ON), .GATE_CURRENT(GATE_CURRENT),
      .RATIO(RATIO), .DIVIDER_RESISTANCE(DIVIDER_RESISTANCE), .DIVIDER_CAPACITANCE(DIVIDER_CAPACITANCE),
      .ON_RESISTANCE(ON_RESISTANCE),
      .CLOCK_NS(CLOCK_NS)
  ) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trim(2'b00), .vref(VREF),
      .load_current(load_current), .load_capacitance(CLOAD),
      .hv(hv), .supply_current(supply_current),
      .hv_ok(hv_ok), .timeout(timeout), .cmp(cmp), .clkp(clkp)
  );

  // STIMULUS
  // Edges sit half a nanosecond off the model's 1 ns integration grid, so
  // that a pump burst never races an integration step. The deck's 2 ns edges
  // cross half the supply 1 ns after they start.
  initial begin
    #1.5;
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  initial begin
    #(RESET_NS + 1.5) rst_n = 1'b1;
  end

  initial begin
    for (int write = 0; write < WRITES; write++) begin
      #(write * WRITE_NS + ENABLE_NS + 1.5 - $realtime) en = 1'b1;
      #(DISABLE_NS - ENABLE_NS) en = 1'b0;
    end
  end

  // LOAD
  // The EEPROM draws its write current only while EN is high, with 1 us ramps.
  function automatic real ramp(real t, real start);
    if (t <= start) return 0.0;
    if (t >= start + RAMP_NS) return 1.0;
    return (t - start) / RAMP_NS;
  endfunction

  function automatic real load_at(real t);
    int  write;
    real local_t;
    write = int'($floor(t / WRITE_NS));
    if (write > WRITES - 1) write = WRITES - 1;
    local_t = t - write * WRITE_NS;
    return ILOAD * (ramp(local_t, ENABLE_NS) - ramp(local_t, DISABLE_NS));
  endfunction

  initial begin
    load_current = 0.0;
    #0.25;
    forever begin
      load_current = load_at($realtime);
      #1;
    end
  end

  // WAVEFORMS
  // The columns of the deck's cycle.dat, logic at VDD and the supply current
  // as the deck's source sees it. A row is written at the end of each whole
  // nanosecond, after the integration step of that time.
  real    en_v, clk_v, hv_ok_v, cmp_v, clkp_v, supply_v;
  integer file;

  assign en_v     = VDD * en;
  assign clk_v    = VDD * clk;
  assign hv_ok_v  = VDD * hv_ok;
  assign cmp_v    = VDD * cmp;
  assign clkp_v   = VDD * clkp;
  assign supply_v = -supply_current;

  initial begin
    file = $fopen("model_cycle.dat", "w");
    if (file == 0) $fatal(1, "model_cycle: cannot write model_cycle.dat");
    $fdisplay(file, "time v(en) v(clk) v(hv) v(hv_ok) v(xtop.cmp) v(xtop.clkp) i(vdd_macro)");
    forever begin
      $fstrobe(file, "%0de-9 %.4e %.4e %.7e %.4e %.4e %.4e %.6e", $time, en_v, clk_v, hv, hv_ok_v, cmp_v,
               clkp_v, supply_v);
      #1;
    end
  end

  initial begin
    #(STOP_NS + 0.1);
    $fclose(file);
    $finish;
  end

endmodule
