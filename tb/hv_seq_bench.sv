// Self-checking bench of the sequencer around the real-number model of the generator.
`timescale 1ns / 1ps

module hv_seq_bench;

  // SETTINGS
  localparam int  CLOCK_NS      = 250;
  localparam real PERIOD        = CLOCK_NS;
  localparam real VREF_V        = 1.2;
  localparam real LOAD_A        = 1.0e-6;
  localparam real LOAD_F        = 10.0e-12;
  localparam real TIMEOUT_NS    = 100_000.0;  // specification
  localparam real DISCHARGED_V  = 1.0;        // specification
  localparam real MEAN_LIMIT_V  = 0.3;        // 6.7 to 7.3 V at code 00
  localparam real RIPPLE_V      = 0.3;
  localparam real NEVER_OFFSET  = 1.0e3;      // V, a comparator that never trips
  localparam real HOLD_NS       = 8 * PERIOD;
  localparam real GLITCH_NS     = 50.0;       // EN low inside a clock high phase
  localparam real STEP_VREF_V   = 0.6;        // VREF after the step
  localparam int  STEP_CYCLES   = 8;          // periods past the minimum count
  localparam real STEP_PHASE    = 0.1;        // of a period, after a rising edge
  localparam real END_NS        = 3.0e6;

  // The arming model's comparator has no input threshold and a negative
  // offset, so with VREF at 0 V it reads high from its enable on, as a
  // comparator still settling from power-down could.
  localparam real HIGH_INPUT_ON = -1.0;       // V
  localparam real HIGH_OFFSET   = -5.0e-3;    // V
  localparam real ARM_NS        = 4_000.0;    // into wake-up, VREF to 1.2 V
  localparam real EARLY_LOW_NS  = 2_000.0;    // into wake-up, VREF to 1.2 V and back to 0 V at ARM_NS

  // State codes of hv_seq
  localparam logic [1:0] OFF = 2'd0, WAKE = 2'd1, REGULATE = 2'd2, FAULT = 2'd3;

  // Tolerances of the predicted times and levels. The model charges HV with
  // a current held for each half period, which the predictions take as
  // continuous. The level tolerance is under half a trim step.
  localparam real RISE_TOLERANCE      = 0.05;
  localparam real DISCHARGE_TOLERANCE = 0.1;
  localparam real DUTY_TOLERANCE      = 0.15;
  localparam real DELAY_TOLERANCE_NS  = 2.0;
  localparam real LEVEL_TOLERANCE_V   = 0.1;

  // STIMULUS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0, en = 1'b0, en_stuck = 1'b0, en_arming = 1'b0;
  logic [1:0] trim = 2'b00;
  bit         clock_run = 1'b1;
  real        vref = VREF_V, vref_arming = VREF_V, load_current = LOAD_A, load_capacitance = LOAD_F;

  // Toggles stay on the half-period grid when the clock is held and resumed.
  always #(PERIOD / 2) if (clock_run) clk = ~clk;

  // DEVICES UNDER TEST
  real  hv, supply_current, hv_stuck, supply_stuck, hv_arming, supply_arming;
  logic hv_ok, timeout, cmp, clkp, hv_ok_stuck, timeout_stuck, cmp_stuck, clkp_stuck;
  logic hv_ok_arming, timeout_arming, cmp_arming, clkp_arming;

  hv_model #(.CLOCK_NS(CLOCK_NS)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .vref(vref),
      .load_current(load_current), .load_capacitance(load_capacitance),
      .hv(hv), .supply_current(supply_current), .hv_ok(hv_ok), .timeout(timeout), .cmp(cmp), .clkp(clkp)
  );

  hv_model #(.CLOCK_NS(CLOCK_NS), .OFFSET(NEVER_OFFSET)) stuck (
      .clk(clk), .rst_n(rst_n), .en(en_stuck), .trim(2'b00), .vref(vref),
      .load_current(load_current), .load_capacitance(load_capacitance),
      .hv(hv_stuck), .supply_current(supply_stuck), .hv_ok(hv_ok_stuck), .timeout(timeout_stuck),
      .cmp(cmp_stuck), .clkp(clkp_stuck)
  );

  hv_model #(.CLOCK_NS(CLOCK_NS), .OFFSET(HIGH_OFFSET), .INPUT_ON(HIGH_INPUT_ON)) arming (
      .clk(clk), .rst_n(rst_n), .en(en_arming), .trim(2'b00), .vref(vref_arming),
      .load_current(load_current), .load_capacitance(load_capacitance),
      .hv(hv_arming), .supply_current(supply_arming), .hv_ok(hv_ok_arming), .timeout(timeout_arming),
      .cmp(cmp_arming), .clkp(clkp_arming)
  );

  // MODEL PARAMETERS
  // Read from the instances, so that the expected values follow the model and
  // the sequencer.
  int  min_cycles, timeout_cycles, half_rate_cycles, stop_cycles;
  real ratio, offset, input_on, delay_ns, delay_fall_ns, open_voltage, output_resistance;
  real heavy_open_voltage, heavy_output_resistance;
  real stored_capacitance, divider_resistance, divider_capacitance, on_resistance;

  initial begin
    min_cycles              = dut.sequencer.MIN_CYCLES;
    timeout_cycles          = dut.sequencer.TIMEOUT_CYCLES;
    half_rate_cycles        = dut.sequencer.HALF_RATE_CYCLES;
    stop_cycles             = dut.sequencer.STOP_CYCLES;
    ratio                   = dut.RATIO;
    offset                  = dut.OFFSET;
    input_on                = dut.INPUT_ON;
    delay_ns                = dut.DELAY_NS;
    delay_fall_ns           = dut.DELAY_FALL_NS;
    open_voltage            = dut.OPEN_VOLTAGE;
    output_resistance       = dut.OUTPUT_RESISTANCE;
    heavy_open_voltage      = dut.HEAVY_OPEN_VOLTAGE;
    heavy_output_resistance = dut.HEAVY_OUTPUT_RESISTANCE;
    stored_capacitance      = dut.STORED_CAPACITANCE;
    divider_resistance      = dut.DIVIDER_RESISTANCE;
    divider_capacitance     = dut.DIVIDER_CAPACITANCE;
    on_resistance           = dut.ON_RESISTANCE;
  end

  // LEVEL TRIM
  // The specification's table of TRIM codes. The expectations use the code
  // that the model under test took at its last enable.
  logic [1:0] code = 2'b00;

  function automatic logic [2:0] thermometer(input logic [1:0] value);
    case (value)
      2'b10:   return 3'b000;
      2'b11:   return 3'b001;
      2'b00:   return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  function automatic real code_level(input logic [1:0] value);
    case (value)
      2'b10:   return 6.5;
      2'b11:   return 6.75;
      2'b00:   return 7.0;
      default: return 7.25;
    endcase
  endfunction

  // The divider's ratio is the measured one of code 00 scaled by 7.0 V over
  // the level. Its upper leg keeps its resistance.
  function automatic real tap_ratio();
    return ratio * 7.0 / code_level(code);
  endfunction

  function automatic real divider_now();
    return divider_resistance * (1.0 - ratio) / (1.0 - tap_ratio());
  endfunction

  // EXPECTED VALUES
  // HV where CMP rises, for a reference.
  function automatic real trip_level(input real reference);
    real level;
    level = (reference + offset) / tap_ratio();
    if (input_on / tap_ratio() > level) level = input_on / tap_ratio();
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
  // moves exponentially towards the line's end level. A pump that runs in a
  // share of the periods delivers that share of its line's current.
  real pump_share = 1.0;

  function automatic real line_conductance(input bit light);
    return pump_share / (light ? output_resistance : heavy_output_resistance) + 1.0 / divider_now();
  endfunction

  function automatic real line_end(input bit light);
    return (pump_share * (light ? open_voltage / output_resistance : heavy_open_voltage / heavy_output_resistance)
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
    conductance = 1.0 / on_resistance + 1.0 / divider_now();
    offset_v    = load_current / conductance;
    return 1.0e9 * capacitance() / conductance * $ln((from_v + offset_v) / (to_v + offset_v));
  endfunction

  // Fraction of clock periods with a pump pulse in skip mode, from the
  // charge balance at the trip level.
  function automatic real skip_duty();
    real level;
    level = trip_level(VREF_V);
    return (load_current + level / divider_now()) / pump_current(level);
  endfunction

  // MONITORS
  // A wake-up starts at the edge into WAKE, where the comparator's enable
  // rises. The pump's enable follows on the falling edge.
  int clk_rises = 0, clkp_edges = 0, clkp_rises = 0, wake_rises = 0, allow_rises = 0, cmp_rises = 0;
  int hv_ok_rises = 0, hv_ok_falls = 0, timeout_rises = 0, timeout_falls = 0;
  int discharge_rises = 0, discharge_falls = 0, cmp_rises_at_ok = 0, pulses_after_cmp = 0;
  logic    clock_at_cmp;
  realtime t_clk_rise, t_clkp_rise, t_wake, t_allow, t_cmp, t_hv_ok, t_timeout, t_timeout_fall, t_discharge;

  always @(posedge clk) begin clk_rises++; t_clk_rise = $realtime; end
  always @(dut.clkp) clkp_edges++;
  always @(posedge dut.clkp) begin
    clkp_rises++;
    t_clkp_rise = $realtime;
    if ($realtime > t_cmp) pulses_after_cmp++;
  end
  always @(posedge dut.cmp_enable) begin wake_rises++; t_wake = $realtime; end
  always @(posedge dut.pump_allow) begin allow_rises++; t_allow = $realtime; end
  always @(posedge dut.cmp) begin cmp_rises++; t_cmp = $realtime; clock_at_cmp = clk; pulses_after_cmp = 0; end
  always @(posedge dut.hv_ok) begin hv_ok_rises++; t_hv_ok = $realtime; cmp_rises_at_ok = cmp_rises; end
  always @(negedge dut.hv_ok) hv_ok_falls++;
  always @(posedge dut.timeout) begin timeout_rises++; t_timeout = $realtime; end
  always @(negedge dut.timeout) begin timeout_falls++; t_timeout_fall = $realtime; end
  always @(posedge dut.discharge) begin discharge_rises++; t_discharge = $realtime; end
  always @(negedge dut.discharge) discharge_falls++;

  int stuck_clkp_rises = 0, stuck_wake_rises = 0, stuck_allow_rises = 0, stuck_allow_falls = 0;
  int stuck_cmp_rises = 0, stuck_hv_ok_rises = 0, stuck_timeout_rises = 0, stuck_discharge_rises = 0;
  int stuck_discharge_falls = 0, stuck_cmp_enable_falls = 0;
  realtime t_stuck_clkp_rise, t_stuck_wake, t_stuck_allow, t_stuck_stop, t_stuck_timeout, t_stuck_discharge;

  always @(posedge stuck.clkp) begin stuck_clkp_rises++; t_stuck_clkp_rise = $realtime; end
  always @(posedge stuck.cmp_enable) begin stuck_wake_rises++; t_stuck_wake = $realtime; end
  always @(negedge stuck.cmp_enable) stuck_cmp_enable_falls++;
  always @(posedge stuck.pump_allow) begin stuck_allow_rises++; t_stuck_allow = $realtime; end
  always @(negedge stuck.pump_allow) begin stuck_allow_falls++; t_stuck_stop = $realtime; end
  always @(posedge stuck.cmp) stuck_cmp_rises++;
  always @(posedge stuck.hv_ok) stuck_hv_ok_rises++;
  always @(posedge stuck.timeout) begin stuck_timeout_rises++; t_stuck_timeout = $realtime; end
  always @(posedge stuck.discharge) begin stuck_discharge_rises++; t_stuck_discharge = $realtime; end
  always @(negedge stuck.discharge) stuck_discharge_falls++;
  realtime t_stuck_fault;
  always @(stuck.sequencer.state) if (stuck.sequencer.state === FAULT) t_stuck_fault = $realtime;

  int arming_clkp_rises = 0, arming_wake_rises = 0, arming_cmp_rises = 0, arming_cmp_falls = 0;
  int arming_hv_ok_rises = 0, arming_timeout_rises = 0, arming_discharge_rises = 0;
  real     hv_at_arming_cmp;
  realtime t_arming_clk_rise, t_arming_clkp_rise, t_arming_wake, t_arming_cmp, t_arming_cmp_fall;
  realtime t_arming_hv_ok, t_arming_timeout, t_arming_discharge;

  always @(posedge arming.clkp) begin arming_clkp_rises++; t_arming_clkp_rise = $realtime; end
  always @(posedge arming.cmp_enable) begin arming_wake_rises++; t_arming_wake = $realtime; end
  always @(posedge arming.cmp) begin arming_cmp_rises++; t_arming_cmp = $realtime; hv_at_arming_cmp = hv_arming; end
  always @(negedge arming.cmp) begin arming_cmp_falls++; t_arming_cmp_fall = $realtime; end
  always @(posedge arming.hv_ok) begin arming_hv_ok_rises++; t_arming_hv_ok = $realtime; end
  always @(posedge arming.timeout) begin arming_timeout_rises++; t_arming_timeout = $realtime; end
  always @(posedge arming.discharge) begin arming_discharge_rises++; t_arming_discharge = $realtime; end

  // WHOLE PUMP CLOCK PULSES
  // With EN and RST_N high every CLKP pulse lasts half a period, so neither
  // the pump's enable nor the clock gate ever cuts one.
  int runts = 0;

  task automatic pulse_end(input string which, input realtime t_rise, input logic enabled);
    if (enabled && rst_n === 1'b1 && !near($realtime - t_rise, PERIOD / 2)) begin
      runts++;
      $display("runt on the %s pump clock at %.3f us, %.1f ns long", which, us($realtime), $realtime - t_rise);
    end
  endtask

  always @(negedge dut.clkp) pulse_end("main", t_clkp_rise, en);
  always @(negedge stuck.clkp) pulse_end("never-tripping", t_stuck_clkp_rise, en_stuck);
  always @(negedge arming.clkp) pulse_end("arming", t_arming_clkp_rise, en_arming);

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

  // Waits until a time, which must not have passed.
  task automatic wait_until(input realtime when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // One rising clock edge from now, with EN or RST_N just raised, the
  // synchroniser takes two more edges into WAKE. The second edge clears a
  // held TIMEOUT and takes the level code. The pump's enable follows half a
  // period after WAKE, and the first pump pulse half a period later.
  task automatic expect_wake(input realtime t_start);
    realtime expected;
    logic held;
    int wakes, allows, pulses;
    wakes = wake_rises;
    allows = allow_rises;
    pulses = clkp_rises;
    @(posedge clk);
    expected = $realtime + 2 * PERIOD;
    held = dut.timeout;
    #(PERIOD - 0.01);
    check(dut.timeout === held, "TIMEOUT moved before the second clock edge after the enable");
    @(posedge clk);
    #0.001;
    check(dut.timeout === 1'b0, held === 1'b1 ? "TIMEOUT not cleared at the second clock edge after the enable"
                                               : "TIMEOUT raised at the enable");
    code = trim;
    check(dut.raise === thermometer(code),
          $sformatf("raise %b after the enable, expected %b for TRIM %b", dut.raise, thermometer(code), code));
    `WAIT_UNTIL(wake_rises != wakes, 2 * PERIOD)
    check(wake_rises == wakes + 1, "the sequencer did not enter WAKE");
    check(wake_rises == wakes + 1 && near(t_wake, expected),
          $sformatf("WAKE %.1f ns after EN, expected %.1f ns", t_wake - t_start, expected - t_start));
    `WAIT_UNTIL(allow_rises != allows, PERIOD)
    check(allow_rises == allows + 1 && near(t_allow, t_wake + PERIOD / 2),
          $sformatf("pump enabled %.1f ns after WAKE, expected %.1f ns", t_allow - t_wake, PERIOD / 2));
    #0.001;
    check(dut.cmp_enable === 1'b1 && dut.discharge === 1'b0 && dut.sequencer.state === WAKE,
          "comparator off, discharge on or not in WAKE at the start of wake-up");
    `WAIT_UNTIL(clkp_rises != pulses, PERIOD)
    check(clkp_rises == pulses + 1 && near(t_clkp_rise, t_wake + PERIOD),
          $sformatf("first pump pulse %.1f ns after WAKE, expected %.1f ns", t_clkp_rise - t_wake, PERIOD));
  endtask

  // HV reaches the level at the predicted time and CMP follows by the
  // comparator's delay.
  task automatic expect_trip(input real level, input int cmp_before, output realtime t_cross);
    realtime expected;
    expected = t_wake + PERIOD + rise_ns(hv, level);  // first pump edge one period after WAKE
    `WAIT_UNTIL(hv > level, TIMEOUT_NS + 4 * PERIOD)
    t_cross = $realtime;
    check(hv > level, $sformatf("HV never reached %.3f V", level));
    check(hv > level && t_cross > expected - RISE_TOLERANCE * (expected - t_wake) - PERIOD
          && t_cross < expected + RISE_TOLERANCE * (expected - t_wake) + PERIOD,
          $sformatf("HV reached %.3f V %.2f us after WAKE, expected %.2f us",
                    level, us(t_cross - t_wake), us(expected - t_wake)));
    `WAIT_UNTIL(cmp_rises != cmp_before, delay_ns + 2 * PERIOD)
    check(cmp_rises == cmp_before + 1, "CMP did not rise");
    check(cmp_rises == cmp_before + 1
          && t_cmp > t_cross + delay_ns - DELAY_TOLERANCE_NS && t_cmp < t_cross + delay_ns + DELAY_TOLERANCE_NS,
          $sformatf("CMP rose %.1f ns after HV crossed, expected %.1f ns", t_cmp - t_cross, delay_ns));
  endtask

  // The clock gate takes CMP on the next falling edge, so a pump pulse that
  // starts before that edge still comes and none follows. Within one and a
  // half periods of CMP no restart can start a pulse.
  task automatic expect_gate_stop();
    string level;
    if (clock_at_cmp) level = "high";
    else              level = "low";
    wait_until(t_cmp + 1.5 * PERIOD + 1.0);
    check(pulses_after_cmp == (clock_at_cmp ? 0 : 1),
          $sformatf("%0d pump pulses after CMP rose with the clock %s, expected %0d", pulses_after_cmp, level,
                    clock_at_cmp ? 0 : 1));
  endtask

  // CMP is sampled on the next falling edge, then on a rising edge, and the
  // registered output follows one rising edge later.
  function automatic bit sequencer_edge(input realtime value, input realtime t_from);
    return value >= t_from + 1.5 * PERIOD - 0.01 && value <= t_from + 2.5 * PERIOD + 0.01 && near(value, t_clk_rise);
  endfunction

  task automatic expect_discharge(input bit on_stuck, input realtime t_start, input real from_v);
    realtime expected;
    if (from_v <= DISCHARGED_V) begin
      #(PERIOD);
      check((on_stuck ? hv_stuck : hv) <= from_v, "HV rose while discharged");
    end else begin
      expected = fall_ns(from_v, DISCHARGED_V);
      wait_until(t_start + (1.0 - DISCHARGE_TOLERANCE) * expected);
      check((on_stuck ? hv_stuck : hv) > DISCHARGED_V,
            $sformatf("HV under %.1f V before %.0f ns, expected %.0f ns from %.2f V",
                      DISCHARGED_V, $realtime - t_start, expected, from_v));
      wait_until(t_start + (1.0 + DISCHARGE_TOLERANCE) * expected);
      check((on_stuck ? hv_stuck : hv) < DISCHARGED_V,
            $sformatf("HV at %.2f V after %.0f ns, expected under %.1f V after %.0f ns from %.2f V",
                      on_stuck ? hv_stuck : hv, $realtime - t_start, DISCHARGED_V, expected, from_v));
    end
  endtask

  // EN or RST_N low clears the sequencer's enable domain without a clock
  // edge, and the pump's enable cuts CLKP in the same instant. TIMEOUT stays
  // as it was on EN low and clears on RST_N low.
  task automatic expect_stopped_at_once(input logic timeout_after);
    #0.001;
    check(dut.clkp === 1'b0, "pump clock not stopped at once");
    check(dut.discharge === 1'b1, "discharge not on at once");
    check(dut.pump_allow === 1'b0 && dut.cmp_enable === 1'b0 && dut.hv_ok === 1'b0,
          $sformatf("outputs not cleared at once, pump %b, comparator %b, HV_OK %b",
                    dut.pump_allow, dut.cmp_enable, dut.hv_ok));
    check(dut.timeout === timeout_after, $sformatf("TIMEOUT %b after the drop, expected %b", dut.timeout,
                                                   timeout_after));
    check(dut.sequencer.state === OFF, "sequencer not in OFF at once");
  endtask

  // Nothing moves while EN or RST_N is held low.
  int   stop_edges, stop_falls, stop_wakes, stop_timeout_moves;
  logic stop_timeout;

  task automatic mark_stopped();
    stop_edges = clkp_edges;
    stop_falls = discharge_falls;
    stop_wakes = wake_rises;
    stop_timeout = dut.timeout;
    stop_timeout_moves = timeout_rises + timeout_falls;
  endtask

  task automatic expect_still_stopped();
    check(clkp_edges == stop_edges, $sformatf("%0d pump clock edges while stopped", clkp_edges - stop_edges));
    check(discharge_falls == stop_falls && dut.discharge === 1'b1, "discharge released while stopped");
    check(wake_rises == stop_wakes && dut.sequencer.state === OFF && dut.cmp_enable === 1'b0,
          "sequencer left OFF or comparator on while stopped");
    check(timeout_rises + timeout_falls == stop_timeout_moves && dut.timeout === stop_timeout,
          $sformatf("TIMEOUT moved while stopped, now %b, before %b", dut.timeout, stop_timeout));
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
    logic timeout_after;
    from_v = hv;
    t_start = $realtime;
    timeout_after = by_reset ? 1'b0 : dut.timeout;
    if (by_reset) rst_n = 1'b0;
    else          en = 1'b0;
    expect_stopped_at_once(timeout_after);
    mark_stopped();
    expect_discharge(1'b0, t_start, from_v);
    wait_until(t_start + HOLD_NS);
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
    check(hv_ok_rises == oks + 1 && sequencer_edge(t_hv_ok, t_cmp),
          $sformatf("HV_OK rose %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_hv_ok - t_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(timeout_rises == timeouts && dut.timeout === 1'b0, "TIMEOUT raised in a normal wake-up");
    check(dut.sequencer.state === REGULATE && dut.pump_allow === 1'b1 && dut.discharge === 1'b0,
          "not regulating after HV_OK");
  endtask

  // Follows a wake-up from an enable just given to HV_OK at the first trip.
  task automatic wake_up(input realtime t_start);
    realtime t_cross;
    int cmps, oks, timeouts;
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    expect_wake(t_start);
    expect_trip(trip_level(vref), cmps, t_cross);
    expect_gate_stop();
    expect_hv_ok(cmps, oks, timeouts);
  endtask

  // Raises EN, or RST_N, from OFF and follows wake-up to HV_OK.
  task automatic enable(input bit by_reset);
    check(dut.sequencer.state === OFF && (by_reset ? en : rst_n) === 1'b1, "not in OFF before the enable");
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    wake_up($realtime);
  endtask

  // Raises EN from OFF and, past the minimum count, steps VREF down early in
  // a clock period. CMP then rises in the first half of a period, where a
  // first sampling stage on the rising edge would make HV_OK a period late.
  // The ramp's own trip can land in either half.
  task automatic reference_step();
    realtime t_start, t_step;
    int cmps, oks, timeouts;
    check(dut.sequencer.state === OFF && rst_n === 1'b1, "not in OFF before the enable");
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    t_start = $realtime;
    en = 1'b1;
    expect_wake(t_start);
    wait_until(t_wake + (min_cycles + STEP_CYCLES) * PERIOD);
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
    expect_gate_stop();
    expect_hv_ok(cmps, oks, timeouts);
    vref = VREF_V;
  endtask

  // Skip mode after HV_OK gives a mean and ripple at the code's level, and
  // bursts of the pump clock in the share the load needs.
  task automatic regulate(input realtime window);
    int clock_rises, pump_rises, ok_falls, timeouts, falls;
    real total, low, high, mean, duty;
    logic [2:0] raise;
    clock_rises = clk_rises;
    pump_rises = clkp_rises;
    ok_falls = hv_ok_falls;
    timeouts = timeout_rises;
    falls = discharge_falls;
    raise = dut.raise;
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
    check(mean > code_level(code) - MEAN_LIMIT_V && mean < code_level(code) + MEAN_LIMIT_V,
          $sformatf("mean HV %.3f V, expected %.2f V within %.1f V", mean, code_level(code), MEAN_LIMIT_V));
    check(mean > trip_level(vref) - LEVEL_TOLERANCE_V && mean < trip_level(vref) + LEVEL_TOLERANCE_V,
          $sformatf("mean HV %.3f V, expected the trip level %.3f V within %.2f V", mean, trip_level(vref),
                    LEVEL_TOLERANCE_V));
    check(high - low <= RIPPLE_V, $sformatf("ripple %.0f mV, limit %.0f mV", 1.0e3 * (high - low), 1.0e3 * RIPPLE_V));
    check(duty > (1.0 - DUTY_TOLERANCE) * skip_duty() && duty < (1.0 + DUTY_TOLERANCE) * skip_duty(),
          $sformatf("pump clock in %.1f %% of the periods, expected %.1f %%", 100.0 * duty, 100.0 * skip_duty()));
    check(hv_ok_falls == ok_falls && dut.hv_ok === 1'b1, "HV_OK fell in regulation");
    check(timeout_rises == timeouts && dut.timeout === 1'b0, "TIMEOUT raised in regulation");
    check(discharge_falls == falls && dut.discharge === 1'b0, "discharge on in regulation");
    check(dut.raise === raise && raise === thermometer(code),
          $sformatf("raise %b in regulation, %b at its start, expected %b", dut.raise, raise, thermometer(code)));
  endtask

  // With VREF at 0 V the comparator trips at its input threshold, long before
  // the target and inside the minimum count. The state enters FAULT, which
  // turns the discharge on, and TIMEOUT follows one period later.
  task automatic early_trip(input bit by_reset);
    realtime t_start, t_cross;
    int cmps, oks, timeouts, faults, pump_rises;
    real from_v;
    check(dut.sequencer.state === OFF && (by_reset ? en : rst_n) === 1'b1, "not in OFF before the enable");
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    t_start = $realtime;
    if (by_reset) rst_n = 1'b1;
    else          en = 1'b1;
    expect_wake(t_start);
    expect_trip(trip_level(vref), cmps, t_cross);
    faults = discharge_rises;
    expect_gate_stop();
    `WAIT_UNTIL(discharge_rises != faults, 2 * PERIOD)
    check(discharge_rises == faults + 1 && sequencer_edge(t_discharge, t_cmp),
          $sformatf("FAULT %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_discharge - t_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(discharge_rises == faults + 1 && t_discharge - t_wake <= min_cycles * PERIOD,
          $sformatf("FAULT %.2f us into wake-up, after the minimum count of %.2f us",
                    us(t_discharge - t_wake), us(min_cycles * PERIOD)));
    // The model joins the stages' charge to HV at its next step.
    #2;
    from_v = hv;
    pump_rises = clkp_rises;
    expect_discharge(1'b0, $realtime, from_v);
    `WAIT_UNTIL(timeout_rises != timeouts, 2 * PERIOD)
    check(timeout_rises == timeouts + 1 && near(t_timeout, t_discharge + PERIOD),
          $sformatf("TIMEOUT %.1f ns after FAULT, expected %.0f ns", t_timeout - t_discharge, PERIOD));
    #0.001;
    check(dut.pump_allow === 1'b0 && dut.discharge === 1'b1 && dut.cmp_enable === 1'b1
          && dut.sequencer.state === FAULT, "pump on, discharge off, comparator off or not in FAULT after TIMEOUT");
    #(HOLD_NS);
    check(clkp_rises == pump_rises, $sformatf("%0d pump clock pulses after FAULT", clkp_rises - pump_rises));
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

  // EN low for GLITCH_NS inside a pump pulse, with the clock high throughout.
  // CLKP falls with EN, and no edge follows before the restart's first pulse,
  // although the gate's latch still holds its enable.
  task automatic glitch(input logic [1:0] state_before);
    int edges, cmps, oks, timeouts;
    realtime t_start, t_cross;
    @(posedge dut.clkp);
    #(PERIOD / 5);
    check(dut.sequencer.state === state_before && clk === 1'b1 && dut.clkp === 1'b1,
          "not in the state with the pump clock high before the drop");
    t_start = $realtime;
    en = 1'b0;
    expect_stopped_at_once(1'b0);
    edges = clkp_edges;
    #(GLITCH_NS - 0.001);
    check(clk === 1'b1, "the clock fell while EN was low");
    en = 1'b1;
    #0.001;
    check(dut.clkp === 1'b0 && dut.discharge === 1'b1, "pump clock restarted or discharge off at the return of EN");
    cmps = cmp_rises;
    oks = hv_ok_rises;
    timeouts = timeout_rises;
    expect_wake(t_start);
    check(clkp_edges == edges + 1, $sformatf("%0d pump clock edges between the drop and the restart's first pulse",
                                             clkp_edges - edges - 1));
    expect_trip(trip_level(vref), cmps, t_cross);
    expect_gate_stop();
    expect_hv_ok(cmps, oks, timeouts);
  endtask

  // THE ARMING MODEL
  // With VREF at 0 V its comparator reads high from its enable, so the clock
  // gate holds the pump and the sequencer waits unarmed, without HV_OK or
  // TIMEOUT, until CMP has been low.
  task automatic unarmed_start(input realtime release_ns);
    int wakes, pulses, oks, timeouts;
    vref_arming = 0.0;
    pulses = arming_clkp_rises;
    oks = arming_hv_ok_rises;
    timeouts = arming_timeout_rises;
    wakes = arming_wake_rises;
    check(arming.sequencer.state === OFF, "not in OFF before the enable");
    at_phase(0.3);
    en_arming = 1'b1;
    `WAIT_UNTIL(arming_wake_rises != wakes, 4 * PERIOD)
    check(arming_wake_rises == wakes + 1 && arming.sequencer.state === WAKE, "the arming model did not enter WAKE");
    `WAIT_UNTIL(arming.cmp === 1'b1, delay_ns + 2.0)
    check(arming.cmp === 1'b1, "CMP not high after the comparator's enable");
    wait_until(t_arming_wake + release_ns);
    check(arming_clkp_rises == pulses, $sformatf("%0d pump pulses with CMP high", arming_clkp_rises - pulses));
    check(arming_cmp_falls == 0 || t_arming_cmp_fall < t_arming_wake, "CMP fell with VREF at 0 V");
    check(arming.sequencer.armed === 1'b0 && arming.sequencer.state === WAKE, "armed or out of WAKE with CMP high");
    check(arming_hv_ok_rises == oks && arming_timeout_rises == timeouts && arming.hv_ok === 1'b0
          && arming.timeout === 1'b0, "HV_OK or TIMEOUT raised before CMP was low");
    vref_arming = VREF_V;
    `WAIT_UNTIL(arming.cmp === 1'b0, delay_fall_ns + 2.0)
    check(arming.cmp === 1'b0, "CMP not low after VREF rose");
    #(2 * PERIOD);
    check(arming.sequencer.armed === 1'b1, "not armed two periods after CMP fell");
  endtask

  // CMP low at ARM_NS into wake-up, then HV_OK at the next trip, a valid one
  // at the trip level past the minimum count.
  task automatic arming_valid();
    real level;
    int cmps, oks, timeouts;
    level = (VREF_V + HIGH_OFFSET) / ratio;
    oks = arming_hv_ok_rises;
    timeouts = arming_timeout_rises;
    unarmed_start(ARM_NS);
    cmps = arming_cmp_rises;
    `WAIT_UNTIL(arming_cmp_rises != cmps, TIMEOUT_NS)
    check(arming_cmp_rises == cmps + 1, "CMP did not rise at the trip level");
    check(hv_at_arming_cmp > level && hv_at_arming_cmp < level + LEVEL_TOLERANCE_V,
          $sformatf("CMP rose at %.3f V, expected the trip level %.3f V", hv_at_arming_cmp, level));
    `WAIT_UNTIL(arming_hv_ok_rises != oks, 3 * PERIOD)
    check(arming_hv_ok_rises == oks + 1 && sequencer_edge(t_arming_hv_ok, t_arming_cmp),
          $sformatf("HV_OK rose %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_arming_hv_ok - t_arming_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(arming_hv_ok_rises == oks + 1 && t_arming_hv_ok - t_arming_wake > min_cycles * PERIOD,
          $sformatf("HV_OK %.2f us into wake-up, inside the minimum count", us(t_arming_hv_ok - t_arming_wake)));
    check(arming_timeout_rises == timeouts && arming.timeout === 1'b0, "TIMEOUT raised");
    check(arming.sequencer.state === REGULATE && arming.discharge === 1'b0, "not regulating after HV_OK");
    en_arming = 1'b0;
    #0.001;
    check(arming.hv_ok === 1'b0 && arming.discharge === 1'b1 && arming.clkp === 1'b0, "not cleared by EN low");
    #(HOLD_NS);
  endtask

  // CMP low at EARLY_LOW_NS and high again at ARM_NS, inside the minimum
  // count, is the early-trip fault.
  task automatic arming_early();
    int cmps, pulses, faults, oks, timeouts;
    oks = arming_hv_ok_rises;
    timeouts = arming_timeout_rises;
    unarmed_start(EARLY_LOW_NS);
    wait_until(t_arming_wake + ARM_NS);
    check(arming_clkp_rises > 0 && arming.hv_ok === 1'b0 && arming.timeout === 1'b0
          && arming.sequencer.state === WAKE, "pump not running or WAKE left before the second rise of CMP");
    cmps = arming_cmp_rises;
    faults = arming_discharge_rises;
    vref_arming = 0.0;
    `WAIT_UNTIL(arming_cmp_rises != cmps, delay_ns + 2.0)
    check(arming_cmp_rises == cmps + 1, "CMP did not rise with VREF at 0 V");
    `WAIT_UNTIL(arming_discharge_rises != faults, 3 * PERIOD)
    check(arming_discharge_rises == faults + 1 && sequencer_edge(t_arming_discharge, t_arming_cmp),
          $sformatf("FAULT %.1f ns after CMP, expected %.0f to %.0f ns on a clock edge",
                    t_arming_discharge - t_arming_cmp, 1.5 * PERIOD, 2.5 * PERIOD));
    check(t_arming_discharge - t_arming_wake <= min_cycles * PERIOD,
          $sformatf("FAULT %.2f us into wake-up, after the minimum count", us(t_arming_discharge - t_arming_wake)));
    `WAIT_UNTIL(arming_timeout_rises != timeouts, 2 * PERIOD)
    check(arming_timeout_rises == timeouts + 1 && near(t_arming_timeout, t_arming_discharge + PERIOD),
          $sformatf("TIMEOUT %.1f ns after FAULT, expected %.0f ns", t_arming_timeout - t_arming_discharge, PERIOD));
    pulses = arming_clkp_rises;
    #(HOLD_NS);
    check(arming_clkp_rises == pulses, "pump pulses after FAULT");
    check(arming_hv_ok_rises == oks && arming.hv_ok === 1'b0, "HV_OK raised at the early trip");
    check(arming.timeout === 1'b1 && arming.sequencer.state === FAULT, "TIMEOUT not held");
    en_arming = 1'b0;
    #0.001;
    check(arming.timeout === 1'b1 && arming.discharge === 1'b1 && arming.cmp_enable === 1'b0,
          "TIMEOUT not held, discharge off or comparator on after EN low");
    vref_arming = VREF_V;
  endtask

  // THE NEVER-TRIPPING MODEL
  // Its comparator never trips, so wake-up runs open loop. The pump runs
  // every other period from HALF_RATE_CYCLES and stops at STOP_CYCLES. The
  // discharge follows a period later, and the sequencer waits, comparator on,
  // for TIMEOUT 100 us after WAKE.
  task automatic never_trips();
    realtime t_start, t_fault;
    real from_v, level, at_half, at_stop;
    int pump_rises, allow_falls, half_rate_pulses, cmp_enable_falls, discharge_falls, timeouts, faults;
    code = 2'b00;  // the model's TRIM
    check(stuck.sequencer.state === OFF, "not in OFF before the enable");
    timeouts = stuck_timeout_rises;
    faults = stuck_discharge_rises;
    pump_rises = stuck_clkp_rises;
    at_phase(0.3);
    t_start = $realtime;
    en_stuck = 1'b1;
    `WAIT_UNTIL(stuck_allow_rises != 0, 4 * PERIOD)
    check(stuck_wake_rises == 1 && near(t_stuck_wake, t_start + 2.7 * PERIOD),
          $sformatf("WAKE %.1f ns after EN, expected %.1f ns", t_stuck_wake - t_start, 2.7 * PERIOD));
    check(stuck_allow_rises == 1 && near(t_stuck_allow, t_stuck_wake + PERIOD / 2),
          $sformatf("pump enabled %.1f ns after WAKE, expected %.1f ns", t_stuck_allow - t_stuck_wake, PERIOD / 2));

    // HALF RATE
    `WAIT_UNTIL(stuck.pump_allow === 1'b0, TIMEOUT_NS)
    check(near(t_stuck_stop - t_stuck_wake, (half_rate_cycles + 0.5) * PERIOD),
          $sformatf("pump at half rate %.3f us after WAKE, expected %.3f us", us(t_stuck_stop - t_stuck_wake),
                    us((half_rate_cycles + 0.5) * PERIOD)));
    check(stuck_clkp_rises - pump_rises == half_rate_cycles,
          $sformatf("%0d pump pulses before the half rate, expected %0d", stuck_clkp_rises - pump_rises,
                    half_rate_cycles));
    // Open loop from 0 V, with the first pump edge one period after WAKE
    #(PERIOD / 2 + 1.0);
    level = level_after(0.0, half_rate_cycles * PERIOD);
    at_half = hv_stuck;
    check(at_half > (1.0 - RISE_TOLERANCE) * level && at_half < (1.0 + RISE_TOLERANCE) * level,
          $sformatf("HV %.2f V at the half rate, expected %.2f V", at_half, level));
    pump_rises = stuck_clkp_rises;
    allow_falls = stuck_allow_falls;

    // STOP
    // One pulse in every other period, each followed by a fall of PUMP_ALLOW,
    // the last of which is the stop.
    half_rate_pulses = (stop_cycles - half_rate_cycles) / 2;
    `WAIT_UNTIL(stuck_allow_falls == allow_falls + half_rate_pulses, (stop_cycles - half_rate_cycles + 1) * PERIOD)
    check(near(t_stuck_stop - t_stuck_wake, (stop_cycles + 0.5) * PERIOD),
          $sformatf("pump stopped %.3f us after WAKE, expected %.3f us", us(t_stuck_stop - t_stuck_wake),
                    us((stop_cycles + 0.5) * PERIOD)));
    check(stuck_clkp_rises - pump_rises == half_rate_pulses,
          $sformatf("%0d pump pulses at half rate, expected %0d", stuck_clkp_rises - pump_rises, half_rate_pulses));
    #(PERIOD / 2 + 1.0);
    pump_share = 0.5;
    level = level_after(at_half, (stop_cycles - half_rate_cycles) * PERIOD);
    pump_share = 1.0;
    at_stop = hv_stuck;
    check(at_stop > (1.0 - RISE_TOLERANCE) * level && at_stop < (1.0 + RISE_TOLERANCE) * level,
          $sformatf("HV %.2f V at the stop, expected %.2f V", at_stop, level));
    check(stuck.cmp_enable === 1'b1 && stuck.sequencer.state === WAKE, "comparator off or WAKE left at the stop");
    pump_rises = stuck_clkp_rises;
    cmp_enable_falls = stuck_cmp_enable_falls;

    // DISCHARGE AT THE STOP
    // A period after the stop's count, half a period after the last pulse
    `WAIT_UNTIL(stuck_discharge_rises != faults, 2 * PERIOD)
    check(stuck_discharge_rises == faults + 1
          && near(t_stuck_discharge - t_stuck_wake, (stop_cycles + 1) * PERIOD),
          $sformatf("discharge %.3f us after WAKE, expected %.3f us", us(t_stuck_discharge - t_stuck_wake),
                    us((stop_cycles + 1) * PERIOD)));
    check(stuck.sequencer.state === WAKE && stuck.timeout === 1'b0, "WAKE left or TIMEOUT raised at the discharge");
    #2;
    from_v = hv_stuck;
    check(from_v <= at_stop, $sformatf("HV rose from %.2f V to %.2f V after the stop", at_stop, from_v));
    expect_discharge(1'b1, $realtime, from_v);

    // TIMEOUT
    discharge_falls = stuck_discharge_falls;
    `WAIT_UNTIL(stuck.sequencer.state === FAULT, TIMEOUT_NS)
    t_fault = t_stuck_fault;
    check(near(t_fault - t_stuck_wake, (timeout_cycles - 1) * PERIOD),
          $sformatf("FAULT %.3f us after WAKE, expected %.3f us", us(t_fault - t_stuck_wake),
                    us((timeout_cycles - 1) * PERIOD)));
    check(stuck_clkp_rises == pump_rises, $sformatf("%0d pump pulses after the stop", stuck_clkp_rises - pump_rises));
    check(stuck_cmp_enable_falls == cmp_enable_falls, "comparator off while waiting for TIMEOUT");
    check(stuck_discharge_falls == discharge_falls && stuck.discharge === 1'b1,
          "discharge released while waiting for TIMEOUT");
    `WAIT_UNTIL(stuck_timeout_rises != timeouts, 2 * PERIOD)
    check(stuck_timeout_rises == timeouts + 1, "TIMEOUT not raised");
    check(stuck_timeout_rises == timeouts + 1 && t_stuck_timeout - t_stuck_wake >= TIMEOUT_NS - PERIOD
          && t_stuck_timeout - t_stuck_wake <= TIMEOUT_NS + PERIOD,
          $sformatf("TIMEOUT %.3f us into wake-up, expected %.3f us within a clock period",
                    us(t_stuck_timeout - t_stuck_wake), us(TIMEOUT_NS)));
    check(stuck_timeout_rises == timeouts + 1 && near(t_stuck_timeout - t_stuck_wake, timeout_cycles * PERIOD),
          $sformatf("TIMEOUT after %.1f periods, expected %0d", (t_stuck_timeout - t_stuck_wake) / PERIOD,
                    timeout_cycles));
    check(stuck_cmp_rises == 0, "CMP rose");
    #0.001;
    check(stuck.pump_allow === 1'b0 && stuck.discharge === 1'b1 && stuck.sequencer.state === FAULT,
          "pump on, discharge off or not in FAULT after TIMEOUT");
    #(HOLD_NS);
    check(stuck_clkp_rises == pump_rises, $sformatf("%0d pump clock pulses after TIMEOUT",
                                                    stuck_clkp_rises - pump_rises));
    check(stuck_hv_ok_rises == 0 && stuck.hv_ok === 1'b0, "HV_OK raised");
    check(stuck.timeout === 1'b1, "TIMEOUT not held");
  endtask

  // After the timeout EN falls. TIMEOUT is held with the clock running and
  // held, comparator off and discharge on, until the second clock edge after
  // EN rises. The clock stays held across the rise of EN.
  task automatic timeout_held();
    int rises, falls;
    rises = stuck_timeout_rises;
    falls = stuck_discharge_falls;
    en_stuck = 1'b0;
    #0.001;
    check(stuck.timeout === 1'b1 && stuck.discharge === 1'b1 && stuck.cmp_enable === 1'b0
          && stuck.clkp === 1'b0 && stuck.sequencer.state === OFF,
          "TIMEOUT not held, discharge off, comparator on or not in OFF after EN low");
    #(HOLD_NS);
    check(stuck.timeout === 1'b1, "TIMEOUT fell with the clock running");
    @(negedge clk);
    clock_run = 1'b0;
    #(HOLD_NS);
    check(stuck.timeout === 1'b1, "TIMEOUT fell with the clock held");
    en_stuck = 1'b1;
    #(HOLD_NS);
    check(stuck.timeout === 1'b1 && stuck.discharge === 1'b1 && stuck.cmp_enable === 1'b0,
          "TIMEOUT fell, discharge off or comparator on with EN high and the clock held");
    clock_run = 1'b1;
    @(posedge clk);
    #(PERIOD - 0.01);
    check(stuck.timeout === 1'b1, "TIMEOUT fell at the first clock edge after EN rose");
    @(posedge clk);
    #0.001;
    check(stuck.timeout === 1'b0, "TIMEOUT not cleared at the second clock edge after EN rose");
    check(stuck_timeout_rises == rises && stuck_discharge_falls == falls,
          "TIMEOUT or discharge moved while EN was low");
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

    // TIMEOUT is held in power-down, with the clock running and held.
    begin_case("EN low in FAULT");
    check(dut.timeout === 1'b1, "TIMEOUT not high before the drop");
    stop(1'b0);
    @(negedge clk);
    clock_run = 1'b0;
    expect_stays_stopped(HOLD_NS);
    clock_run = 1'b1;
    check(dut.timeout === 1'b1, "TIMEOUT not held in power-down");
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
    expect_stopped_at_once(1'b0);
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
    expect_stopped_at_once(1'b0);
    expect_stays_stopped(HOLD_NS);
    end_case();

    // EN LOW INSIDE A CLOCK HIGH PHASE
    begin_case("EN low in a pump pulse in WAKE");
    at_phase(0.3);
    en = 1'b1;
    `WAIT_UNTIL(dut.sequencer.state === WAKE, 4 * PERIOD)
    #(min_cycles * PERIOD / 2);
    glitch(WAKE);
    regulate(10_000.0);
    end_case();

    begin_case("EN low in a pump pulse in REGULATE");
    glitch(REGULATE);
    regulate(10_000.0);
    at_phase(0.6);
    stop(1'b0);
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

    // LEVEL TRIM
    // A code given while EN is high waits for the next enable. A code given
    // in power-down with the clock held is taken at the edges after EN rises.
    begin_case("TRIM change in regulation");
    at_phase(0.3);
    enable(1'b0);
    at_phase(0.4);
    trim = 2'b10;
    regulate(10_000.0);
    at_phase(0.6);
    stop(1'b0);
    end_case();

    begin_case("TRIM 6.5 V at the next enable");
    at_phase(0.3);
    enable(1'b0);
    regulate(10_000.0);
    at_phase(0.4);
    trim = 2'b11;
    regulate(10_000.0);
    at_phase(0.6);
    stop(1'b0);
    check(dut.raise === thermometer(2'b11), "the code of power-down not loaded with the clock running");
    end_case();

    begin_case("TRIM change with the clock held");
    begin : held_trim
      realtime t_start;
      @(negedge clk);
      clock_run = 1'b0;
      #(PERIOD);
      trim = 2'b01;
      #(HOLD_NS);
      check(dut.raise === thermometer(2'b11), "raise moved with the clock held");
      t_start = $realtime;
      en = 1'b1;
      #(HOLD_NS);
      check(dut.raise === thermometer(2'b11) && dut.sequencer.state === OFF,
            "raise moved or OFF left with the clock held");
      clock_run = 1'b1;
      wake_up(t_start);
    end
    regulate(10_000.0);
    at_phase(0.6);
    stop(1'b0);
    end_case();

    begin_case("TRIM back to 7.0 V");
    trim = 2'b00;
    at_phase(0.3);
    enable(1'b0);
    regulate(10_000.0);
    at_phase(0.6);
    stop(1'b0);
    end_case();

    // ARMING
    begin_case("CMP high at wake-up, then a valid trip");
    arming_valid();
    end_case();

    begin_case("CMP high at wake-up, then an early trip");
    arming_early();
    end_case();

    // NO TRIP
    begin_case("comparator never trips");
    never_trips();
    end_case();

    begin_case("TIMEOUT held after the timeout");
    timeout_held();
    end_case();

    begin_case("RST_N low after the timeout");
    begin : second_timeout
      int rises;
      rises = stuck_timeout_rises;
      `WAIT_UNTIL(stuck_timeout_rises != rises, TIMEOUT_NS + 4 * PERIOD)
      check(stuck_timeout_rises == rises + 1, "no second TIMEOUT");
      #(HOLD_NS);
      rst_n = 1'b0;
      #0.001;
      check(stuck.timeout === 1'b0 && arming.timeout === 1'b0, "TIMEOUT not cleared at once by RST_N low");
      en_stuck = 1'b0;
      #(HOLD_NS);
      rst_n = 1'b1;
      #(HOLD_NS);
      check(stuck.timeout === 1'b0 && stuck.sequencer.state === OFF, "TIMEOUT raised or OFF left after the reset");
    end
    end_case();

    begin_case("whole pump clock pulses");
    check(runts == 0, $sformatf("%0d pump clock pulses cut short", runts));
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
