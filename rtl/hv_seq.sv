// Sequencer of the EEPROM high-voltage generator: enable, level trim, first trip, timeout and discharge.
`timescale 1ns / 1ps

module hv_seq #(
    parameter int CLOCK_NS         = 250,                                 // pump clock period
    parameter int TIMEOUT_CYCLES   = (100_000 + CLOCK_NS / 2) / CLOCK_NS, // 100 us
    parameter int MIN_CYCLES       = (10_500 + CLOCK_NS / 2) / CLOCK_NS,  // 10.5 us
    parameter int HALF_RATE_CYCLES = (35_000 + CLOCK_NS / 2) / CLOCK_NS,  // 35 us
    parameter int STOP_CYCLES      = (42_500 + CLOCK_NS / 2) / CLOCK_NS   // 42.5 us
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic [1:0] trim,
    output logic       pump_enable,
    output logic       cmp_enable,
    output logic       discharge,
    output logic       hv_ok,
    output logic       timeout,
    output logic [2:0] raise
);

  localparam int CountWidth = $clog2(TIMEOUT_CYCLES + 1);

  typedef enum logic [1:0] {
    OFF       = 2'd0,
    WAKE      = 2'd1,
    REGULATE  = 2'd2,
    FAULT     = 2'd3
  } state_t;

  // EN low clears every register of the enable domain at once, so a low pulse
  // between two clock edges or a clock stopped together with EN still ends in
  // OFF. TIMEOUT and the level code are outside that domain.
  logic clear_n;
  assign clear_n = rst_n & en;

  // ENABLE SYNCHRONISER
  logic enable_meta, enabled;
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_meta <= 1'b0;
      enabled     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enabled     <= enable_meta;
    end
  end

  // RESTART
  // High for the period after the first edge that sees EN, whether or not the
  // clock ran while EN was low. Its flop is reset by RST_N only, and EN low
  // can only lower restart, so a disable never clears TIMEOUT.
  logic idle_seen, restart;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) idle_seen <= 1'b0;
    else        idle_seen <= ~enable_meta;
  end
  assign restart = idle_seen & enable_meta;

  // LEVEL TRIM
  // The code is loaded at every edge until the synchronised EN, so the code
  // present at that edge is held through wake-up and regulation. Each raise
  // bit adds 0.25 V to 6.5 V, as a thermometer for the divider's switches.
  logic [2:0] code_raise;
  always_comb begin
    case (trim)
      2'b10:   code_raise = 3'b000;  // 6.5 V
      2'b11:   code_raise = 3'b001;  // 6.75 V
      2'b00:   code_raise = 3'b011;  // 7.0 V
      default: code_raise = 3'b111;  // 7.25 V
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        raise <= 3'b011;
    else if (!enabled) raise <= code_raise;
  end

  // COMPARATOR SAMPLING
  // The first stage samples on the falling edge, half a period before the
  // logic. Both reset to 1, and a sample taken with cmp_enable low reads 1,
  // so only a low from the enabled comparator arms the trip. The comparator's
  // output is low while it is off, and the edges in OFF after EN rises would
  // otherwise take that for a low.
  logic cmp_fall, cmp_seen;
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) cmp_fall <= 1'b1;
    else          cmp_fall <= cmp | ~cmp_enable;
  end
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) cmp_seen <= 1'b1;
    else          cmp_seen <= cmp_fall;
  end

  // STATE
  // TIMEOUT follows FAULT by one period, so the count ends a period early.
  state_t state, state_next;
  logic armed, armed_next;
  logic [CountWidth-1:0] count, count_next;

  always_comb begin
    state_next = state;
    armed_next = armed;
    count_next = count;
    case (state)
      OFF: begin
        armed_next = 1'b0;
        count_next = '0;
        if (enabled) state_next = WAKE;
      end
      WAKE: begin
        count_next = count + 1'b1;
        if (!cmp_seen) armed_next = 1'b1;
        if (armed && cmp_seen) begin
          if (count < CountWidth'(MIN_CYCLES)) state_next = FAULT;
          else                                  state_next = REGULATE;
        end else if (count == CountWidth'(TIMEOUT_CYCLES - 2)) begin
          state_next = FAULT;
        end
      end
      REGULATE: ;
      FAULT: ;
    endcase
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state <= OFF;
      armed <= 1'b0;
      count <= '0;
    end else begin
      state <= state_next;
      armed <= armed_next;
      count <= count_next;
    end
  end

  // OUTPUTS
  // Registered, so that the analog blocks never see a decoding glitch. The
  // discharge also fires a period after the stop, half a period after the
  // last pump pulse, so that the open-loop HV does not stand on the devices
  // until the timeout.
  logic stopped_next;
  assign stopped_next = (state_next == WAKE) && (count_next > CountWidth'(STOP_CYCLES));

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      cmp_enable <= 1'b0;
      discharge  <= 1'b1;
      hv_ok      <= 1'b0;
    end else begin
      cmp_enable <= (state_next != OFF);
      discharge  <= (state_next == OFF) || (state_next == FAULT) || stopped_next;
      hv_ok      <= (state_next == REGULATE);
    end
  end

  // The pump's enable also cuts the gated clock after its latch, so it moves
  // on the falling edge, where that clock is low, and never shortens a pulse.
  // A wake-up without a valid trip pumps in every other period from
  // HALF_RATE_CYCLES on, stops at STOP_CYCLES and waits for TIMEOUT. At half
  // rate the open-loop HV at fast_hot settles under 10.5 V, while a slow pump
  // with low-value capacitors still climbs to its first trip.
  logic [CountWidth-1:0] since_half_rate;
  logic wake_pumping;
  assign since_half_rate = count - CountWidth'(HALF_RATE_CYCLES);
  assign wake_pumping = (count < CountWidth'(HALF_RATE_CYCLES))
                        || (count < CountWidth'(STOP_CYCLES) && since_half_rate[0]);

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) pump_enable <= 1'b0;
    else          pump_enable <= (state == WAKE && wake_pumping) || (state == REGULATE);
  end

  // TIMEOUT
  // Set from the registered state, which EN low can only take out of FAULT,
  // and held until the next enable or RST_N.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)              timeout <= 1'b0;
    else if (restart)        timeout <= 1'b0;
    else if (state == FAULT) timeout <= 1'b1;
  end

endmodule
