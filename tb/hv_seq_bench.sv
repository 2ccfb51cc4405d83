// Self-checking bench of the sequencer around the real-number model of the generator.
`timescale 1ns / 1ps

module hv_seq_bench;

  // SETTINGS
  localparam int  CLOCK_NS     = 250;
  localparam real PERIOD       = CLOCK_NS;
  localparam real VREF_V       = 1.2;
  localparam real LOAD_A       = 1.0e-6;
  localparam real LOAD_F       = 10.0e-12;
  localparam real TIMEOUT_NS   = 100_000.0;  // specification
  localparam real DISCHARGED_V = 1.0;        // specification
  localparam real MEAN_LIMIT_V = 0.3;        // 6.7 to 7.3 V
  localparam real RIPPLE_V     = 0.3;
  localparam real NEVER_OFFSET = 1.0e3;      // V, a comparator that never trips
  localparam real HOLD_NS      = 8 * PERIOD;
  localparam real STEP_VREF_V  = 0.6;        // VREF after the step
  localparam int  STEP_CYCLES  = 8;          // periods past the minimum count
  localparam real STEP_PHASE   = 0.1;        // of a period, after a rising edge
  localparam real END_NS       = 2.0e6;

  // State codes of hv_seq
  localparam logic [1:0] OFF = 2'd0, WAKE = 2'd1, REGULATE = 2'd2, FAULT = 2'd3;

  // Tolerances of the predicted times. The model charges HV with a current
  // held for each half period, which the predictions take as continuous.
  localparam real RISE_TOLERANCE      = 0.05;
  localparam real DISCHARGE_TOLERANCE = 0.1;
  localparam real DUTY_TOLERANCE      = 0.15;
  localparam real DELAY_TOLERANCE_NS  = 2.0;

  // STIMULUS
  logic clk = 1'b0;
  logic rst_n = 1'b0, en = 1'b0, en_stuck = 1'b0;
  bit   clock_run = 1'b1;
  real  vref = VREF_V, load_current = LOAD_A, load_capacitance = LOAD_F;

  // Toggles stay on the half-period grid when the clock is held and resumed.
  always #(PERIOD / 2) if (clock_run) clk = ~clk;

  // DEVICES UNDER TEST
  real  hv, supply_current, hv_stuck, supply_stuck;
  logic hv_ok, timeout, cmp, clkp, hv_ok_stuck, timeout_stuck, cmp_stuck, clkp_stuck;

  hv_model #(.CLOCK_NS(CLOCK_NS)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .vref(vref),
      .load_current(load_current), .load_capacitance(load_capacitance),
      .hv(hv), .supply_current(supply_current), .hv_ok(hv_ok), .timeout(timeout), .cmp(cmp), .clkp(clkp)
  );

  hv_model #(.CLOCK_NS(CLOCK_NS), .OFFSET(NEVER_OFFSET)) stuck (
      .clk(clk), .rst_n(rst_n), .en(en_stuck), .vref(vref),
      .load_current(load_current), .load_capacitance(load_capacitance),
      .hv(hv_stuck), .supply_current(supply_stuck), .hv_ok(hv_ok_stuck), .timeout(timeout_stuck),
      .cmp(cmp_stuck), .clkp(clkp_stuck)
  );

  // MODEL PARAMETERS
  // Read from the instances, so that the expected values follow the model and
  // the sequencer.
  int  min_cycles, timeout_cycles;
  real ratio, offset, input_on, delay_ns, open_voltage, output_resistance;
  real heavy_open_voltage, heavy_output_resistance;
  real stored_capacitance, divider_resistance, divider_capacitance, on_resistance;

  initial begin
    min_cycles              = dut.sequencer.MIN_CYCLES;
    timeout_cycles          = dut.sequencer.TIMEOUT_CYCLES;
    ratio                   = dut.RATIO;
    offset                  = dut.OFFSET;
    input_on                = dut.INPUT_ON;
    delay_ns                = dut.DELAY_NS;
    open_voltage            = dut.OPEN_VOLTAGE;
    output_resistance       = dut.OUTPUT_RESISTANCE;
    heavy_open_voltage      = dut.HEAVY_OPEN_VOLTAGE;
    heavy_output_resistance = dut.HEAVY_OUTPUT_RESISTANCE;
    stored_capacitance      = dut.STORED_CAPACITANCE;
    divider_resistance      = dut.DIVIDER_RESISTANCE;
    divider_capacitance     = dut.DIVIDER_CAPACITANCE;
    on_resistance           = dut.ON_RESISTANCE;
  end

  // EXPECTED VALUES
  // HV where CMP rises, for a reference.
  function automatic real trip_level(input real reference);
    real level;
    level = (reference + offset) / ratio;
    if (input_on / ratio > level) level = input_on / ratio;
    return level;
  endfunction

  function automatic real capacitance();
    return load_capacitance + stored_capacitance + divider_capacitance;
  endfunction

  // The pump delivers the lower of its two lines. They cross at the knee.
  function automatic real knee();
    real slope;
    slope = 1.0 / output_resistance - 1.0 / heavy_output_resistance;
    if (slope == 0.0) return -1.0;  // parallel lines, one of them throughout
    return (open_voltage / output_resistance - heavy_open_voltage / heavy_output_resistance) / slope;
  endfunction

  function automatic bit light_line_at(input real level);
    return (open_voltage - level) / output_resistance < (heavy_open_voltage - level) / heavy_output_resistance;
  endfunction

  function automatic real pump_current(input real level);
    return light_line_at(level) ? (open_voltage - level) / output_resistance
                                : (heavy_open_voltage - level) / heavy_output_resistance;
  endfunction

  // On one line the pump, load and divider currents are linear in HV, so HV
  // moves exponentially towards the line's end level.
  function automatic real line_conductance(input bit light);
    return 1.0 / (light ? output_resistance : heavy_output_resistance) + 1.0 / divider_resistance;
  endfunction

  function automatic real line_end(input bit light);
    return ((light ? open_voltage / output_resistance : heavy_open_voltage / heavy_output_resistance)
            - load_current) / line_conductance(light);
  endfunction

  function automatic real line_tau_ns(input bit light);
    return 1.0e9 * capacitance() / line_conductance(light);
  endfunction

  // HV with the pump running settles at the lower of the two end levels.
  function automatic real open_level();
    return line_end(1'b1) < line_end(1'b0) ? line_end(1'b1) : line_end(1'b0);
  endfunction

  // Time to charge from one level to another, one line at a time, split at
  // the knee. A level at or above the open level takes a second.
  function automatic real rise_ns(input real from_v, input real to_v);
    real level, top, total;
    bit  light;
    if (to_v >= open_level()) return 1.0e9;
    level = from_v;
    total = 0.0;
    while (level < to_v) begin
      top = (knee() > level && knee() < to_v) ? knee() : to_v;
      light = light_line_at((level + top) / 2.0);
      total += line_tau_ns(light) * $ln((line_end(light) - level) / (line_end(light) - top));
      level = top;
    end
    return total;
  endfunction

  // HV after charging for a time from a level, likewise.
  function automatic real level_after(input real from_v, input real time_ns);
    real level, left, to_knee;
    bit  light;
    level = from_v;
    left = time_ns;
    light = light_line_at(knee() > level ? (level + knee()) / 2.0 : level + 1.0);
    if (knee() > level && line_end(light) > knee()) begin
      to_knee = line_tau_ns(light) * $ln((line_end(light) - level) / (line_end(light) - knee()));
      if (to_knee < left) begin
        level = knee();
        left -= to_knee;
        light = light_line_at(level + 1.0);
      end
    end
    return line_end(light) - (line_end(light) - level) * $exp(-left / line_tau_ns(light));
  endfunction

  function automatic real fall_ns(input real from_v, input real to_v);
    real conductance, offset_v;
    conductance = 1.0 / on_resistance + 1.0 / divider_resistance;
    offset_v    = load_current / conductance;
    return 1.0e9 * capacitance() / conductance * $ln((from_v + offset_v) / (to_v + offset_v));
  endfunction

  // Fraction of clock periods with a pump pulse in skip mode, from the
  // charge balance at the trip level.
  function automatic real skip_duty();
    real level;
    level = trip_level(VREF_V);
    return (load_current + level / divider_resistance) / pump_current(level);
  endfunction

  // MONITORS
  int clk_rises = 0, clkp_edges = 0, clkp_rises = 0, wake_rises = 0, cmp_rises = 0;
  int hv_ok_rises = 0, hv_ok_falls = 0, timeout_rises = 0, discharge_falls = 0, cmp_rises_at_ok = 0;
  realtime t_clk_rise, t_clkp_rise, t_wake, t_cmp, t_hv_ok, t_timeout;

  always @(posedge clk) begin clk_rises++; t_clk_rise = $realtime; end
  always @(dut.clkp) clkp_edges++;
  always @(posedge dut.clkp) begin clkp_rises++; t_clkp_rise = $realtime; end
  always @(posedge dut.pump_allow) begin wake_rises++; t_wake = $realtime; end
  always @(posedge dut.cmp) begin cmp_rises++; t_cmp = $realtime; end
  always @(posedge dut.hv_ok) begin hv_ok_rises++; t_hv_ok = $realtime; cmp_rises_at_ok = cmp_rises; end
  always @(negedge dut.hv_ok) hv_ok_falls++;
  always @(posedge dut.timeout) begin timeout_rises++; t_timeout = $realtime; end
  always @(negedge dut.discharge) discharge_falls++;

  int stuck_clkp_rises = 0, stuck_wake_rises = 0, stuck_cmp_rises = 0, stuck_hv_ok_rises = 0;
  int stuck_timeout_rises = 0;
  realtime t_stuck_wake, t_stuck_timeout;

  always @(posedge stuck.clkp) stuck_clkp_rises++;
  always @(posedge stuck.pump_allow) begin stuck_wake_rises++; t_stuck_wake = $realtime; end
  always @(posedge stuck.cmp) stuck_cmp_rises++;
  always @(posedge stuck.hv_ok) stuck_hv_ok_rises++;
  always @(posedge stuck.timeout) begin stuck_timeout_rises++; t_stuck_timeout = $realtime; end

  // CHECKS
  int    checks = 0, failures = 0, case_checks, case_failures;
  string case_name;
  realtime deadline;

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
  endtask

  function automatic bit near(input realtime value, input realtime expected);
    return value > expected - 0.01 && value < expected + 0.01;
  endfunction

  function automatic real us(input realtime value);
    return value / 1000.0;
  endfunction

  // Polls every nanosecond, the model's step.
  `define WAIT_UNTIL(condition, limit_ns) \
    begin \
      deadline = $realtime + (limit_ns); \
      while (!(condition) && $realtime < deadline) #1; \
    end

  // One rising clock edge from now, with EN or RST_N just raised, the
  // synchroniser takes two more edges and the output register one.
  task automatic expect_wake(input realtime t_start, input int wakes_before);
    realtime expected;
    @(posedge clk);
    expected = $realtime + 2 * PERIOD;
    `WAIT_UNTIL(wake_rises != wakes_before, 4 * PERIOD)
    check(wake_rises == wakes_before + 1, "the pump was not enabled");
    check(wake_rises == wakes_before + 1 && near(t_wake, expected),
          $sformatf("pump enabled %.1f ns after EN, expected %.1f ns", t_wake - t_start, expected - t_start));
    #0.001;
    check(dut.cmp_enable === 1'b1 && dut.discharge === 1'b0 && dut.sequencer.state === WAKE,
          "comparator off, discharge on or not in WAKE at the start of wake-up");
  endtask

  // HV reaches the level at the predicted time and CMP follows by the
  // comparator's delay.
  task automatic expect_trip(input real level, input int cmp_before, output realtime t_cross);
    realtime expected;
    expected = t_wake + PERIOD + rise_ns(hv, level);  // first pump edge one period after the enable
    `WAIT_UNTIL(hv > level, TIMEOUT_NS + 4 * PERIOD)
    t_cross = $realtime;
    check(hv > level, $sformatf("HV never reached %.3f V", level));
    check(hv > level && t_cross > expected - RISE_TOLERANCE * (expected - t_wake) - PERIOD
          && t_cross < expected + RISE_TOLERANCE * (expected - t_wake) + PERIOD,
          $sformatf("HV reached %.3f V %.2f us after the enable, expected %.2f us",
                    level, us(t_cross - t_wake), us(expected - t_wake)));
    `WAIT_UNTIL(cmp_rises != cmp_before, delay_ns + 2 * PERIOD)
    check(cmp_rises == cmp_before + 1, "CMP did not rise");
    check(cmp_rises == cmp_before + 1
          && t_cmp > t_cross + delay_ns - DELAY_TOLERANCE_NS && t_cmp < t_cross + delay_ns + DELAY_TOLERANCE_NS,
          $sformatf("CMP rose %.1f ns after HV crossed, expected %.1f ns", t_cmp - t_cross, delay_ns));
  endtask

  // CMP is sampled on the next falling edge, then on a rising edge, and the
  // registered output follows one rising edge later.
  function automatic bit sequencer_edge(input realtime value);
    return value >= t_cmp + 1.5 * PERIOD - 0.01 && value <= t_cmp + 2.5 * PERIOD + 0.01 && near(value, t_clk_rise);
  endfunction

  task automatic expect_discharge(input bit on_stuck, input realtime t_start, input real from_v);
    realtime expected;
    if (from_v <= DISCHARGED_V) begin
      #(PERIOD);
      check((on_stuck ? hv_stuck : hv) <= from_v, "HV rose while discharged");
    end else begin
      expected = fall_ns(from_v, DISCHARGED_V);
      #(t_start + (1.0 - DISCHARGE_TOLERANCE) * expected - $realtime);
      check((on_stuck ? hv_stuck : hv) > DISCHARGED_V,
            $sformatf("HV under %.1f V before %.0f ns, expected %.0f ns from %.2f V",
                      DISCHARGED_V, $realtime - t_start, expected, from_v));
      #(t_start + (1.0 + DISCHARGE_TOLERANCE) * expected - $realtime);
      check((on_stuck ? hv_stuck : hv) < DISCHARGED_V,
            $sformatf("HV at %.2f V after %.0f ns, expected under %.1f V after %.0f ns from %.2f V",
                      on_stuck ? hv_stuck : hv, $realtime - t_start, DISCHARGED_V, expected, from_v));
    end
  endtask

  // EN or RST_N low clears the sequencer without a clock edge, and the clock
  // gate stops CLKP in the same instant.
  task automatic expect_stopped_at_once();
    #0.001;
    check(dut.clkp === 1'b0, "pump clock not stopped at once");
    check(dut.discharge === 1'b1, "discharge not on at once");
    check(dut.pump_allow === 1'b0 && dut.cmp_enable === 1'b0 && dut.hv_ok === 1'b0 && dut.timeout === 1'b0,
          $sformatf("outputs not cleared at once, pump %b, comparator %b, HV_OK %b, TIMEOUT %b",
                    dut.pump_allow, dut.cmp_enable, dut.hv_ok, dut.timeout));
    check(dut.sequencer.state === OFF, "sequencer not in OFF at once");
  endtask

  // Nothing moves while EN or RST_N is held low.
  int stop_edges, stop_falls, stop_wakes;

  task automatic mark_stopped();
    stop_edges = clkp_edges;
    stop_falls = discharge_falls;
    stop_wakes = wake_rises;
  endtask

  task automatic expect_still_stopped();
    check(clkp_edges == stop_edges, $sformatf("%0d pump clock edges while stopped", clkp_edges - stop_edges));
    check(discharge_falls == stop_falls && dut.discharge === 1'b1, "discharge released while stopped");
    check(wake_rises == stop_wakes && dut.sequencer.state === OFF, "sequencer left OFF while stopped");
  endtask

  task automatic expect_stays_stopped(input realtime hold);
    mark_stopped();
    #(hold);
    expect_still_stopped();
  endtask

  // Drops EN, or RST_N, holds it low and follows the discharge.
  task automatic stop(input bit by_reset);
    realtime t_start;
    real from_v;
    from_v = hv;
    t_start = $realtime;
    if (by_reset) rst_n = 1'b0;
    else          en = 1'b0;
    expect_stopped_at_once();
    mark_stopped();
    expect_discharge(1'b0, t_start, from_v);
    #(t_start + HOLD_NS - $realtime);
    expect_still_stopped();
  endtask

  // CASES

  // HV_OK at the first trip, on the sequencer's edge after CMP, past the
  // minimum count.
  task automatic expect_hv_ok(input int cmps, input int oks, input int timeouts);
    `WAIT_UNTIL(hv_ok_rises != oks, 3 * PERIOD)
    check(hv_ok_rises == oks + 1,
          $sformatf("HV_OK not raised after the first trip, %.2f us into wake-up (minimum count %.2f us)",
                    us(t_cmp - t_wake), us(min_cycles * PERIOD)));
    check(hv_ok_rises == oks + 1 && t_hv_ok - t_wake > min_cycles * PERIOD,
          $sformatf("HV_OK %.2f us into wake-up, inside the minimum count of %.2f us",
                    us(t_hv_ok - t_wake), us(min_cycles * PERIOD)));
    check(cmp_rises_at_ok == cmps + 1, "HV_OK not raised at the first trip");
    check(hv_ok_rises == oks + 1 && sequencer_edge(t_hv_ok),
          $sformatf("HV_OK rose %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_hv_ok - t_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(timeout_rises == timeouts && dut.timeout === 1'b0, "TIMEOUT raised in a normal wake-up");
    check(dut.sequencer.state === REGULATE && dut.pump_allow === 1'b1 && dut.discharge === 1'b0,
          "not regulating after HV_OK");
  endtask

  // Raises EN, or RST_N, from OFF and follows wake-up to HV_OK at the first trip.
  task automatic enable(input bit by_reset);
    realtime t_start, t_cross;
    int wakes, cmps, oks, timeouts;
    check(dut.sequencer.state === OFF && (by_reset ? en : rst_n) === 1'b1, "not in OFF before the enable");
    wakes = wake_rises;
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    t_start = $realtime;
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    expect_wake(t_start, wakes);
    expect_trip(trip_level(vref), cmps, t_cross);
    expect_hv_ok(cmps, oks, timeouts);
  endtask

  // Raises EN from OFF and, past the minimum count, steps VREF down early in
  // a clock period. CMP then rises in the first half of a period, where a
  // first sampling stage on the rising edge would make HV_OK a period late.
  // The ramp's own trip can land in either half.
  task automatic reference_step();
    realtime t_start, t_step;
    int wakes, cmps, oks, timeouts;
    check(dut.sequencer.state === OFF && rst_n === 1'b1, "not in OFF before the enable");
    wakes = wake_rises;
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    t_start = $realtime;
    en = 1'b1;
    expect_wake(t_start, wakes);
    #(t_wake + (min_cycles + STEP_CYCLES) * PERIOD - $realtime);
    at_phase(STEP_PHASE);
    check(cmp_rises == cmps && dut.sequencer.state === WAKE, "CMP rose or not in WAKE before the step");
    check(hv > trip_level(STEP_VREF_V),
          $sformatf("HV %.2f V at the step, under the trip level %.2f V", hv, trip_level(STEP_VREF_V)));
    t_step = $realtime;
    vref = STEP_VREF_V;
    `WAIT_UNTIL(cmp_rises != cmps, delay_ns + 2 * PERIOD)
    check(cmp_rises == cmps + 1, "CMP did not rise");
    check(cmp_rises == cmps + 1
          && t_cmp > t_step + delay_ns - DELAY_TOLERANCE_NS && t_cmp < t_step + delay_ns + DELAY_TOLERANCE_NS,
          $sformatf("CMP rose %.1f ns after the step, expected %.1f ns", t_cmp - t_step, delay_ns));
    check(t_cmp - t_clk_rise < PERIOD / 2,
          $sformatf("CMP rose %.1f ns after a rising clock edge, expected under %.0f ns",
                    t_cmp - t_clk_rise, PERIOD / 2));
    expect_hv_ok(cmps, oks, timeouts);
    vref = VREF_V;
  endtask

  // Skip mode after HV_OK: mean and ripple, and bursts of the pump clock in
  // the share the load needs.
  task automatic regulate(input realtime window);
    int clock_rises, pump_rises, ok_falls, timeouts, falls;
    real total, low, high, mean, duty;
    clock_rises = clk_rises;
    pump_rises = clkp_rises;
    ok_falls = hv_ok_falls;
    timeouts = timeout_rises;
    falls = discharge_falls;
    total = 0.0;
    low = hv;
    high = hv;
    repeat (int'(window)) begin
      #1;
      total += hv;
      if (hv < low) low = hv;
      if (hv > high) high = hv;
    end
    mean = total / window;
    duty = real'(clkp_rises - pump_rises) / real'(clk_rises - clock_rises);
    check(mean > trip_level(vref) - MEAN_LIMIT_V && mean < trip_level(vref) + MEAN_LIMIT_V,
          $sformatf("mean HV %.3f V, expected %.3f V within %.1f V", mean, trip_level(vref), MEAN_LIMIT_V));
    check(high - low <= RIPPLE_V, $sformatf("ripple %.0f mV, limit %.0f mV", 1.0e3 * (high - low), 1.0e3 * RIPPLE_V));
    check(duty > (1.0 - DUTY_TOLERANCE) * skip_duty() && duty < (1.0 + DUTY_TOLERANCE) * skip_duty(),
          $sformatf("pump clock in %.1f %% of the periods, expected %.1f %%", 100.0 * duty, 100.0 * skip_duty()));
    check(hv_ok_falls == ok_falls && dut.hv_ok === 1'b1, "HV_OK fell in regulation");
    check(timeout_rises == timeouts && dut.timeout === 1'b0, "TIMEOUT raised in regulation");
    check(discharge_falls == falls && dut.discharge === 1'b0, "discharge on in regulation");
  endtask

  // With VREF at 0 V the comparator trips at its input threshold, long before
  // the target and inside the minimum count.
  task automatic early_trip(input bit by_reset);
    realtime t_start, t_cross;
    int wakes, cmps, oks, timeouts, pump_rises;
    real from_v;
    check(dut.sequencer.state === OFF && (by_reset ? en : rst_n) === 1'b1, "not in OFF before the enable");
    wakes = wake_rises;
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    t_start = $realtime;
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    expect_wake(t_start, wakes);
    expect_trip(trip_level(vref), cmps, t_cross);
    `WAIT_UNTIL(timeout_rises != timeouts, 3 * PERIOD)
    check(timeout_rises == timeouts + 1, "TIMEOUT not raised after the early trip");
    check(timeout_rises == timeouts + 1 && sequencer_edge(t_timeout),
          $sformatf("TIMEOUT rose %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_timeout - t_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(timeout_rises == timeouts + 1 && t_timeout - t_wake <= min_cycles * PERIOD,
          $sformatf("TIMEOUT %.2f us into wake-up, after the minimum count of %.2f us",
                    us(t_timeout - t_wake), us(min_cycles * PERIOD)));
    #0.001;
    check(dut.pump_allow === 1'b0 && dut.discharge === 1'b1 && dut.sequencer.state === FAULT,
          "pump on, discharge off or not in FAULT after TIMEOUT");
    from_v = hv;
    pump_rises = clkp_rises;
    expect_discharge(1'b0, $realtime, from_v);
    #(HOLD_NS);
    check(clkp_rises == pump_rises, $sformatf("%0d pump clock pulses after TIMEOUT", clkp_rises - pump_rises));
    check(hv_ok_rises == oks && dut.hv_ok === 1'b0, "HV_OK raised");
    check(dut.timeout === 1'b1 && dut.sequencer.state === FAULT, "TIMEOUT not held");
  endtask

  // Waits in OFF with the synchroniser already through, one edge before WAKE.
  task automatic reach_off(input bit by_reset);
    check(dut.sequencer.state === OFF, "not in OFF before the enable");
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #(PERIOD / 4);
    check(dut.sequencer.state === OFF && dut.sequencer.enabled === 1'b1, "not in OFF with the enable through");
  endtask

  // Waits in WAKE a quarter period into a pump clock pulse.
  task automatic reach_wake(input bit by_reset);
    int wakes;
    check(dut.sequencer.state === OFF, "not in OFF before the enable");
    wakes = wake_rises;
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    `WAIT_UNTIL(wake_rises != wakes, 4 * PERIOD)
    #(min_cycles * PERIOD / 2);
    @(posedge dut.clkp);
    #(PERIOD / 4);
    check(dut.sequencer.state === WAKE && dut.clkp === 1'b1, "not in WAKE with the pump clock high");
  endtask

  // Starts a short distance after a rising clock edge.
  task automatic at_phase(input real fraction);
    @(posedge clk);
    #(fraction * PERIOD);
  endtask

  // The second model's comparator never trips, so wake-up runs open loop
  // into the timeout.
  task automatic never_trips();
    realtime t_start, expected;
    real from_v, level;
    int pump_rises;
    check(stuck.sequencer.state === OFF, "not in OFF before the enable");
    at_phase(0.3);
    t_start = $realtime;
    en_stuck = 1'b1;
    @(posedge clk);
    expected = $realtime + 2 * PERIOD;
    `WAIT_UNTIL(stuck_wake_rises != 0, 4 * PERIOD)
    check(stuck_wake_rises == 1 && near(t_stuck_wake, expected),
          $sformatf("pump enabled %.1f ns after EN, expected %.1f ns", t_stuck_wake - t_start, expected - t_start));
    `WAIT_UNTIL(stuck_timeout_rises != 0, TIMEOUT_NS + 4 * PERIOD)
    check(stuck_timeout_rises == 1, "TIMEOUT not raised");
    check(stuck_timeout_rises == 1 && t_stuck_timeout - t_stuck_wake >= TIMEOUT_NS - PERIOD
          && t_stuck_timeout - t_stuck_wake <= TIMEOUT_NS + PERIOD,
          $sformatf("TIMEOUT %.3f us into wake-up, expected %.3f us within a clock period",
                    us(t_stuck_timeout - t_stuck_wake), us(TIMEOUT_NS)));
    check(stuck_timeout_rises == 1 && near(t_stuck_timeout - t_stuck_wake, timeout_cycles * PERIOD),
          $sformatf("TIMEOUT after %.1f periods, expected %0d", (t_stuck_timeout - t_stuck_wake) / PERIOD,
                    timeout_cycles));
    // Open loop from 0 V, with the first pump edge one period after the enable
    level = level_after(0.0, t_stuck_timeout - t_stuck_wake - PERIOD);
    check(hv_stuck > (1.0 - RISE_TOLERANCE) * level && hv_stuck < (1.0 + RISE_TOLERANCE) * level,
          $sformatf("HV %.2f V at TIMEOUT, expected %.2f V", hv_stuck, level));
    check(stuck_cmp_rises == 0, "CMP rose");
    #0.001;
    check(stuck.pump_allow === 1'b0 && stuck.discharge === 1'b1 && stuck.sequencer.state === FAULT,
          "pump on, discharge off or not in FAULT after TIMEOUT");
    from_v = hv_stuck;
    pump_rises = stuck_clkp_rises;
    expect_discharge(1'b1, $realtime, from_v);
    #(HOLD_NS);
    check(stuck_clkp_rises == pump_rises, $sformatf("%0d pump clock pulses after TIMEOUT",
                                                    stuck_clkp_rises - pump_rises));
    check(stuck_hv_ok_rises == 0 && stuck.hv_ok === 1'b0, "HV_OK raised");
    check(stuck.timeout === 1'b1, "TIMEOUT not held");
    en_stuck = 1'b0;
    #0.001;
    check(stuck.discharge === 1'b1 && stuck.timeout === 1'b0 && stuck.clkp === 1'b0, "not cleared by EN low");
  endtask

  // MAIN SEQUENCE
  initial begin
    #(4.3 * PERIOD);
    rst_n = 1'b1;

    // ENABLE AND REGULATION
    begin_case("enable");
    at_phase(0.3);
    enable(1'b0);
    end_case();

    begin_case("regulation");
    regulate(20_000.0);
    end_case();

    // EN LOW IN EACH STATE
    begin_case("EN low in REGULATE");
    at_phase(0.6);
    check(dut.sequencer.state === REGULATE, "not in REGULATE before the drop");
    stop(1'b0);
    end_case();

    begin_case("EN low in OFF");
    at_phase(0.3);
    reach_off(1'b0);
    stop(1'b0);
    end_case();

    begin_case("EN low in WAKE");
    at_phase(0.3);
    reach_wake(1'b0);
    stop(1'b0);
    end_case();

    begin_case("VREF at 0 V");
    vref = 0.0;
    at_phase(0.3);
    early_trip(1'b0);
    end_case();

    begin_case("EN low in FAULT");
    stop(1'b0);
    end_case();

    begin_case("enable after a fault");
    vref = VREF_V;
    at_phase(0.3);
    enable(1'b0);
    regulate(10_000.0);
    end_case();

    // RST_N LOW IN EACH STATE
    begin_case("RST_N low in REGULATE");
    at_phase(0.6);
    check(dut.sequencer.state === REGULATE, "not in REGULATE before the drop");
    stop(1'b1);
    end_case();

    begin_case("RST_N low in OFF");
    at_phase(0.3);
    reach_off(1'b1);
    stop(1'b1);
    end_case();

    begin_case("RST_N low in WAKE");
    at_phase(0.3);
    reach_wake(1'b1);
    stop(1'b1);
    end_case();

    begin_case("RST_N low in FAULT");
    vref = 0.0;
    at_phase(0.3);
    early_trip(1'b1);
    stop(1'b1);
    end_case();

    begin_case("release of RST_N after a fault");
    vref = VREF_V;
    at_phase(0.3);
    enable(1'b1);
    regulate(10_000.0);
    end_case();

    // SHORT EN PULSES
    // A low pulse between two rising edges, and a high pulse across one.
    begin_case("EN low for half a period");
    at_phase(0.125);
    en = 1'b0;
    expect_stopped_at_once();
    #(PERIOD / 2 - 0.001);
    enable(1'b0);
    end_case();

    begin_case("EN high for half a period");
    at_phase(0.6);
    en = 1'b0;
    #(HOLD_NS);
    at_phase(0.75);
    en = 1'b1;
    #(PERIOD / 2);
    check(dut.sequencer.enable_meta === 1'b1 && dut.sequencer.state === OFF,
          "the pulse did not reach the synchroniser");
    en = 1'b0;
    expect_stopped_at_once();
    expect_stays_stopped(HOLD_NS);
    end_case();

    // TRIP EARLY IN A PERIOD
    begin_case("VREF step in WAKE");
    at_phase(0.3);
    reference_step();
    at_phase(0.6);
    stop(1'b0);
    end_case();

    // CLOCK HELD
    // The clock stops high with the pump clock high, or low, and EN or RST_N
    // falls while it is held.
    begin_case("EN low, clock held high");
    at_phase(0.3);
    reach_wake(1'b0);
    @(posedge dut.clkp);
    clock_run = 1'b0;
    #(PERIOD);
    check(clk === 1'b1 && dut.clkp === 1'b1, "pump clock not high before the drop");
    stop(1'b0);
    clock_run = 1'b1;
    expect_stays_stopped(HOLD_NS);
    end_case();

    begin_case("EN low, clock held low");
    at_phase(0.3);
    reach_wake(1'b0);
    @(negedge clk);
    clock_run = 1'b0;
    #(PERIOD);
    check(clk === 1'b0 && dut.sequencer.state === WAKE, "clock not low in WAKE before the drop");
    stop(1'b0);
    clock_run = 1'b1;
    expect_stays_stopped(HOLD_NS);
    end_case();

    begin_case("RST_N low, clock held high");
    rst_n = 1'b0;
    en = 1'b1;
    at_phase(0.3);
    reach_wake(1'b1);
    @(posedge dut.clkp);
    clock_run = 1'b0;
    #(PERIOD);
    check(clk === 1'b1 && dut.clkp === 1'b1, "pump clock not high before the drop");
    stop(1'b1);
    clock_run = 1'b1;
    expect_stays_stopped(HOLD_NS);
    end_case();

    begin_case("RST_N low, clock held low");
    at_phase(0.3);
    reach_wake(1'b1);
    @(negedge clk);
    clock_run = 1'b0;
    #(PERIOD);
    check(clk === 1'b0 && dut.sequencer.state === WAKE, "clock not low in WAKE before the drop");
    stop(1'b1);
    clock_run = 1'b1;
    expect_stays_stopped(HOLD_NS);
    en = 1'b0;
    rst_n = 1'b1;
    end_case();

    // NO TRIP
    begin_case("comparator never trips");
    never_trips();
    end_case();

    $display("SUMMARY bench checks %0d failures %0d", checks, failures);
    $finish;
  end

  // A run that hangs prints no summary, so the runner fails it.
  initial begin
    #(END_NS);
    $display("bench stopped at %.0f us in case %s", us($realtime), case_name);
    $finish;
  end

endmodule
