// Sequencer of the EEPROM high-voltage generator: enable, first trip, timeout and discharge.
`timescale 1ns / 1ps

module hv_seq #(
    parameter int CLOCK_NS       = 250,                                // pump clock period
    parameter int TIMEOUT_CYCLES = (100_000 + CLOCK_NS / 2) / CLOCK_NS,  // 100 us
    parameter int MIN_CYCLES     = (10_500 + CLOCK_NS / 2) / CLOCK_NS    // 10.5 us
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic cmp,
    output logic pump_enable,
    output logic cmp_enable,
    output logic discharge,
    output logic hv_ok,
    output logic timeout
);

  localparam int CountWidth = $clog2(TIMEOUT_CYCLES + 1);

  typedef enum logic [1:0] {
    OFF       = 2'd0,
    WAKE      = 2'd1,
    REGULATE  = 2'd2,
    FAULT     = 2'd3
  } state_t;

  // EN low clears every register at once, so a low pulse between two clock
  // edges or a clock stopped together with EN still ends in OFF.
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

  // COMPARATOR SAMPLING
  // The first stage samples on the falling edge, half a period before the
  // logic. Both reset to 1, so only a real low sample arms the trip.
  logic cmp_fall, cmp_seen;
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) cmp_fall <= 1'b1;
    else          cmp_fall <= cmp;
  end
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) cmp_seen <= 1'b1;
    else          cmp_seen <= cmp_fall;
  end

  // STATE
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
        end else if (count == CountWidth'(TIMEOUT_CYCLES - 1)) begin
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
  // Registered, so that the analog blocks never see a decoding glitch.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      pump_enable <= 1'b0;
      cmp_enable  <= 1'b0;
      discharge   <= 1'b1;
      hv_ok       <= 1'b0;
      timeout     <= 1'b0;
    end else begin
      pump_enable <= (state_next == WAKE) || (state_next == REGULATE);
      cmp_enable  <= (state_next != OFF);
      discharge   <= (state_next == OFF) || (state_next == FAULT);
      hv_ok       <= (state_next == REGULATE);
      timeout     <= (state_next == FAULT);
    end
  end

endmodule
