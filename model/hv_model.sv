// Real-number model of the high-voltage generator around the sequencer's RTL.
`timescale 1ns / 1ps

module hv_model #(
    // The defaults are the model bench's extraction at tt on commit d4e7b24,
    // with the extracted pump. The model bench sets every parameter itself.
    // PUMP
    parameter real OPEN_VOLTAGE      = 10.9648,
    parameter real OUTPUT_RESISTANCE = 0.529077e6,
    parameter real QUIESCENT_CURRENT = 15.7467e-6,
    parameter real CURRENT_GAIN      = 5.53702,
    parameter real HEAVY_OPEN_VOLTAGE      = 20.3979,     // line below the knee
    parameter real HEAVY_OUTPUT_RESISTANCE = 2.03748e6,
    parameter real HEAVY_QUIESCENT_CURRENT = 14.8059e-6,
    parameter real HEAVY_CURRENT_GAIN      = 5.9721,
    parameter real STORED_CAPACITANCE = 3.342e-12,    // F, the pump's at HV with the clock running
    parameter real IDLE_CAPACITANCE   = 0.246729e-12, // F, the share left on HV with the clock stopped
    // COMPARATOR
    parameter real OFFSET            = -1.6475e-3,
    parameter real DELAY_NS          = 46.674,
    parameter real DELAY_FALL_NS     = 109.892,
    parameter real COMPARATOR_CURRENT = 1.46056e-6,
    parameter real INPUT_ON          = 0.43,
    // CLOCK GATE
    parameter real GATE_CURRENT      = 0.0,        // A, flop and latch clocked, zero as that run had none
    // DIVIDER AND DISCHARGE
    parameter real RATIO             = 0.171698,
    parameter real DIVIDER_RESISTANCE = 27.9486e6,
    parameter real DIVIDER_CAPACITANCE = 3.73324e-12,  // F, speed-up capacitors seen from HV
    parameter real ON_RESISTANCE     = 7.04325e3,
    // CLOCK AND STEP
    parameter int  CLOCK_NS          = 250,
    parameter real STEP_NS           = 1.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] trim,              // level code, 00 is 7.0 V
    input  real        vref,
    input  real        load_current,      // A, drawn from HV
    input  real        load_capacitance,  // F, on HV
    output real        hv,
    output real        supply_current,    // A, from VDD
    output logic       hv_ok,
    output logic       timeout,
    output logic       cmp,
    output logic       clkp
);

  logic pump_allow, cmp_enable, discharge, pumping;
  logic [2:0] raise;
  real  pump_current, pump_supply, divider_current, discharge_current, comparator_supply, tap;

  // SEQUENCER
  hv_seq #(.CLOCK_NS(CLOCK_NS)) sequencer (
      .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp), .trim(trim),
      .pump_enable(pump_allow), .cmp_enable(cmp_enable), .discharge(discharge),
      .hv_ok(hv_ok), .timeout(timeout), .raise(raise)
  );

  // CLOCK GATE
  hv_clock_gate_model gate (
      .clk(clk), .pump_allow(pump_allow), .cmp(cmp), .rst_n(rst_n), .clkp(clkp)
  );

  // ANALOG BLOCKS
  hv_pump_model #(
      .OPEN_VOLTAGE(OPEN_VOLTAGE), .OUTPUT_RESISTANCE(OUTPUT_RESISTANCE),
      .HEAVY_OPEN_VOLTAGE(HEAVY_OPEN_VOLTAGE), .HEAVY_OUTPUT_RESISTANCE(HEAVY_OUTPUT_RESISTANCE),
      .QUIESCENT_CURRENT(QUIESCENT_CURRENT), .CURRENT_GAIN(CURRENT_GAIN),
      .HEAVY_QUIESCENT_CURRENT(HEAVY_QUIESCENT_CURRENT), .HEAVY_CURRENT_GAIN(HEAVY_CURRENT_GAIN),
      .CLOCK_NS(CLOCK_NS)
  ) pump (
      .clkp(clkp), .hv(hv), .current(pump_current), .supply(pump_supply), .pumping(pumping)
  );

  hv_divider_model #(.RATIO(RATIO), .RESISTANCE(DIVIDER_RESISTANCE)) divider (
      .hv(hv), .raise(raise), .tap(tap), .current(divider_current)
  );

  hv_comp_model #(.OFFSET(OFFSET), .DELAY_NS(DELAY_NS), .DELAY_FALL_NS(DELAY_FALL_NS),
                  .CURRENT(COMPARATOR_CURRENT), .INPUT_ON(INPUT_ON)) comparator (
      .enable(cmp_enable), .tap(tap), .vref(vref), .cmp(cmp), .supply(comparator_supply)
  );

  hv_discharge_model #(.ON_RESISTANCE(ON_RESISTANCE)) discharger (
      .gate(discharge), .hv(hv), .current(discharge_current)
  );

  assign supply_current = pump_supply + comparator_supply + GATE_CURRENT;

  // OUTPUT NODE
  // (Cload + C + Cdivider) dHV/dt = Ipump - Iload - Idivider - Idischarge, by
  // forward Euler in fixed steps. While the pump runs, or the discharge
  // switch is on, C is all the pump's capacitance at HV. While the clock is
  // stopped in skip mode the stages keep their charge, HV carries only the
  // idle share, and the first edge of the next burst shares the rest again.
  real stages, joined_capacitance, idle_capacitance;
  bit  joined;  // an unknown DISCH before the first clock edge reads 0

  assign joined_capacitance = load_capacitance + STORED_CAPACITANCE + DIVIDER_CAPACITANCE;
  assign idle_capacitance   = load_capacitance + IDLE_CAPACITANCE + DIVIDER_CAPACITANCE;

  initial begin
    hv     = 0.0;
    stages = 0.0;
    joined = 1'b1;
  end

  always #(STEP_NS) begin
    if ((pumping || discharge) && !joined)
      hv = (hv * idle_capacitance + stages * (STORED_CAPACITANCE - IDLE_CAPACITANCE)) / joined_capacitance;
    joined = pumping || discharge;
    hv = hv + (pump_current - load_current - divider_current - discharge_current)
              * STEP_NS * 1.0e-9 / (joined ? joined_capacitance : idle_capacitance);
    if (hv < 0.0) hv = 0.0;
    if (joined) stages = hv;
  end

endmodule
