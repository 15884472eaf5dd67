// Power sequencer for the witra reference and its two rails, clocked from the keep-alive domain.
`timescale 1ns / 1ps

module witra_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic ready,
  input  logic vin_ok,
  input  logic pg_1v0,
  input  logic pg_0v5,
  input  logic over_1v0,
  input  logic over_0v5,
  output logic ref_en,
  output logic en_1v0,
  output logic en_0v5,
  output logic power_good
);

  // STATES
  typedef enum logic [2:0] {
    OFF      = 3'd0,
    REF      = 3'd1,
    RAIL_1V0 = 3'd2,
    RAIL_0V5 = 3'd3,
    SETTLE   = 3'd4,
    ON       = 3'd5,
    SHUTDOWN = 3'd6,
    DROP     = 3'd7
  } state_t;

  localparam int REF_CYCLES       = 32;
  localparam int SETTLE_CYCLES    = 16;
  localparam int OV_FILTER_CYCLES = 24;   // 18.75 us
  localparam int OV_COUNT_BITS    = $clog2(OV_FILTER_CYCLES + 1);

  state_t     state;
  logic [4:0] count;
  logic       gap;      // spaces the shutdown and drop steps two cycles apart

  // SYNCHRONISERS
  logic en_meta, ready_meta, vin_ok_meta, pg_1v0_meta, pg_0v5_meta, over_1v0_meta, over_0v5_meta;
  logic en_s, ready_s, vin_ok_s, pg_1v0_s, pg_0v5_s, over_1v0_s, over_0v5_s;
  logic both_good, supplies_ok, rails_up;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {en_meta, ready_meta, vin_ok_meta, pg_1v0_meta, pg_0v5_meta, over_1v0_meta, over_0v5_meta} <= '0;
      {en_s, ready_s, vin_ok_s, pg_1v0_s, pg_0v5_s, over_1v0_s, over_0v5_s}                      <= '0;
    end else begin
      {en_meta, ready_meta, vin_ok_meta, pg_1v0_meta, pg_0v5_meta, over_1v0_meta, over_0v5_meta} <=
          {en, ready, vin_ok, pg_1v0, pg_0v5, over_1v0, over_0v5};
      {en_s, ready_s, vin_ok_s, pg_1v0_s, pg_0v5_s, over_1v0_s, over_0v5_s} <=
          {en_meta, ready_meta, vin_ok_meta, pg_1v0_meta, pg_0v5_meta, over_1v0_meta, over_0v5_meta};
    end
  end

  assign both_good   = pg_1v0_s && pg_0v5_s;
  assign supplies_ok = ready_s && vin_ok_s;
  assign rails_up    = state == RAIL_1V0 || state == RAIL_0V5 || state == SETTLE || state == ON;

  // OVER-VOLTAGE FILTER
  // Each rail counts the cycles its own over flag has been high in ON, and clears its count as
  // soon as the flag is low. pg rises a pgwin delay after the flag clears, and the two
  // synchronisers can catch that gap, so a rail is judged below its window only when its count
  // was already zero.
  logic [OV_COUNT_BITS-1:0] over_count_1v0, over_count_0v5;
  logic under_1v0, under_0v5, over_long_1v0, over_long_0v5, window_lost;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      over_count_1v0 <= '0;
      over_count_0v5 <= '0;
    end else begin
      over_count_1v0 <= state == ON && over_1v0_s ? over_count_1v0 + 1'b1 : '0;
      over_count_0v5 <= state == ON && over_0v5_s ? over_count_0v5 + 1'b1 : '0;
    end
  end

  assign under_1v0     = !pg_1v0_s && !over_1v0_s && over_count_1v0 == '0;
  assign under_0v5     = !pg_0v5_s && !over_0v5_s && over_count_0v5 == '0;
  assign over_long_1v0 = over_1v0_s && over_count_1v0 == OV_COUNT_BITS'(OV_FILTER_CYCLES - 1);
  assign over_long_0v5 = over_0v5_s && over_count_0v5 == OV_COUNT_BITS'(OV_FILTER_CYCLES - 1);
  assign window_lost   = under_1v0 || under_0v5 || over_long_1v0 || over_long_0v5;

  // STATE MACHINE
  // Every output is a flop of its own, set and cleared on the state transitions.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      count      <= '0;
      gap        <= 1'b0;
      ref_en     <= 1'b0;
      en_1v0     <= 1'b0;
      en_0v5     <= 1'b0;
      power_good <= 1'b0;
    end else if (!en_s && state != OFF && state != SHUTDOWN) begin
      state      <= SHUTDOWN;
      gap        <= 1'b0;
      power_good <= 1'b0;
    end else if (!vin_ok_s && rails_up) begin
      state      <= DROP;
      gap        <= 1'b0;
      power_good <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          count <= '0;
          if (en_s) begin
            state  <= REF;
            ref_en <= 1'b1;
          end
        end

        REF: begin
          if (!supplies_ok) begin
            count <= '0;
          end else if (count == 5'(REF_CYCLES - 1)) begin
            state  <= RAIL_1V0;
            en_1v0 <= 1'b1;
          end else begin
            count <= count + 5'd1;
          end
        end

        RAIL_1V0: begin
          if (pg_1v0_s) begin
            state  <= RAIL_0V5;
            en_0v5 <= 1'b1;
          end
        end

        RAIL_0V5: begin
          count <= '0;
          if (pg_0v5_s) state <= SETTLE;
        end

        SETTLE: begin
          if (!both_good) begin
            count <= '0;
          end else if (count == 5'(SETTLE_CYCLES - 1)) begin
            state      <= ON;
            power_good <= 1'b1;
          end else begin
            count <= count + 5'd1;
          end
        end

        ON: begin
          count <= '0;
          if (window_lost) begin
            state      <= SETTLE;
            power_good <= 1'b0;
          end
        end

        // Clear the highest enable still set every second cycle, then fall back to OFF.
        SHUTDOWN: begin
          gap <= ~gap;
          if (gap) begin
            if (en_0v5)      en_0v5 <= 1'b0;
            else if (en_1v0) en_1v0 <= 1'b0;
            else if (ref_en) ref_en <= 1'b0;
            if (!en_1v0) state <= OFF;
          end
        end

        // Input rail lost: rails off in order, reference kept
        DROP: begin
          gap <= ~gap;
          if (gap) begin
            if (en_0v5) begin
              en_0v5 <= 1'b0;
            end else begin
              en_1v0 <= 1'b0;
              count  <= '0;
              state  <= REF;
            end
          end
        end
      endcase
    end
  end

endmodule
