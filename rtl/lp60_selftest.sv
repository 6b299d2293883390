// Self-test sequencer of the 60 GHz modulator.
`timescale 1ps / 1ps

module lp60_selftest #(
    parameter int SETTLE_CYCLES = 15,  // wake-up limit plus detector settling
    parameter int OFF_CYCLES    = 2,
    parameter int ON_CYCLES     = 4,
    parameter int PD_CYCLES     = 4,
    parameter int WAKE_CYCLES   = 16   // wake-up limit plus detector settling
) (
    input  logic st_clk,
    input  logic st_rst_n,
    input  logic st_start,
    input  logic cmp_out,
    output logic test_en,
    output logic data_test,
    output logic pd_test,
    output logic st_done,
    output logic st_pass
);

  function automatic int longest(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int MaxCycles = longest(longest(longest(SETTLE_CYCLES, OFF_CYCLES), longest(ON_CYCLES, PD_CYCLES)),
                                     WAKE_CYCLES);
  localparam int CountWidth = $clog2(MaxCycles + 1);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    OFF    = 3'd2,
    ON     = 3'd3,
    PD     = 3'd4,
    WAKE   = 3'd5,
    DONE   = 3'd6
  } state_t;

  state_t state;
  logic [CountWidth-1:0] count;
  logic [1:0] cmp_sync;
  logic [2:0] start_sync;  // two synchroniser flops and the edge detector
  logic fail;

  logic start;
  logic last;
  logic cmp;

  assign start = start_sync[1] & ~start_sync[2];
  assign last  = count == '0;
  assign cmp   = cmp_sync[1];

  // SYNCHRONISERS
  always_ff @(posedge st_clk or negedge st_rst_n) begin
    if (!st_rst_n) begin
      cmp_sync   <= '0;
      start_sync <= '0;
    end else begin
      cmp_sync   <= {cmp_sync[0], cmp_out};
      start_sync <= {start_sync[1:0], st_start};
    end
  end

  // STATE AND WAIT COUNT
  // Every count is loaded with its length less one, so a state lasts exactly its parameter
  // in cycles and its sample is taken on the last cycle.
  always_ff @(posedge st_clk or negedge st_rst_n) begin
    if (!st_rst_n) begin
      state <= IDLE;
      count <= '0;
    end else if (start && (state == IDLE || state == DONE)) begin
      state <= SETTLE;
      count <= CountWidth'(SETTLE_CYCLES - 1);
    end else if (last) begin
      case (state)
        SETTLE: begin
          state <= OFF;
          count <= CountWidth'(OFF_CYCLES - 1);
        end
        OFF: begin
          state <= ON;
          count <= CountWidth'(ON_CYCLES - 1);
        end
        ON: begin
          state <= PD;
          count <= CountWidth'(PD_CYCLES - 1);
        end
        PD: begin
          state <= WAKE;
          count <= CountWidth'(WAKE_CYCLES - 1);
        end
        WAKE: state <= DONE;
        default: ;
      endcase
    end else begin
      count <= count - 1'b1;
    end
  end

  // SAMPLES AND RESULT
  // A sample sees cmp_out as it was two cycles earlier because of the synchroniser, so the
  // detector and comparator get the state's length less two cycles to settle.
  always_ff @(posedge st_clk or negedge st_rst_n) begin
    if (!st_rst_n) begin
      fail    <= 1'b0;
      st_done <= 1'b0;
      st_pass <= 1'b0;
    end else if (start && (state == IDLE || state == DONE)) begin
      fail    <= 1'b0;
      st_done <= 1'b0;
      st_pass <= 1'b0;
    end else if (last) begin
      case (state)
        OFF:  fail <= fail | cmp;
        ON:   fail <= fail | ~cmp;
        WAKE: begin
          st_done <= 1'b1;
          st_pass <= ~(fail | ~cmp);
        end
        default: ;
      endcase
    end
  end

  // DRIVER CONTROLS
  // The controls are registered from the next state so that the driver never sees a decode
  // glitch. test_en falls with st_done, which hands the driver back to the pins.
  always_ff @(posedge st_clk or negedge st_rst_n) begin
    if (!st_rst_n) begin
      test_en   <= 1'b0;
      data_test <= 1'b0;
      pd_test   <= 1'b0;
    end else if (start && (state == IDLE || state == DONE)) begin
      test_en   <= 1'b1;
      data_test <= 1'b0;
      pd_test   <= 1'b0;
    end else if (last) begin
      case (state)
        OFF: data_test <= 1'b1;
        ON: begin
          data_test <= 1'b0;
          pd_test   <= 1'b1;
        end
        PD: begin
          data_test <= 1'b1;
          pd_test   <= 1'b0;
        end
        WAKE: begin
          test_en   <= 1'b0;
          data_test <= 1'b0;
        end
        default: ;
      endcase
    end
  end

endmodule
