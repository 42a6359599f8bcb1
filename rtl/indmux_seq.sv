`timescale 1ns / 1ps

module indmux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] sel,
    input  logic       start,
    output logic       busy,
    output logic       bias_pd,
    output logic [3:0] rst,
    output logic [3:0] sh,
    output logic [3:0] row
);

  // one-hot state bits
  localparam int OFF       = 0;
  localparam int WAKE      = 1;
  localparam int RESET     = 2;
  localparam int INTEGRATE = 3;

  localparam logic [3:0] STATE_OFF       = 4'b0001;
  localparam logic [3:0] STATE_WAKE      = 4'b0010;
  localparam logic [3:0] STATE_RESET     = 4'b0100;
  localparam logic [3:0] STATE_INTEGRATE = 4'b1000;

  // last count of each timed state and of its low shutter
  localparam logic [4:0] WAKE_END          = 5'd31;
  localparam logic [4:0] RESET_END         = 5'd15;
  localparam logic [4:0] WAKE_SHUTTER_END  = 5'd7;
  localparam logic [4:0] RESET_SHUTTER_END = 5'd3;

  logic [3:0] state_q, state_d;
  logic [4:0] count_q, count_d;
  logic       shutter_q, shutter_d;
  logic [3:0] row_q, row_d;
  logic [3:0] sel_onehot;
  logic       sel_changed;
  logic       in_off, in_wake, in_reset, in_integrate;
  logic       clear_n;

  // pd clears the sequence, rst_n also clears the channel
  assign clear_n = rst_n & ~pd;

  assign in_off       = state_q[OFF];
  assign in_wake      = state_q[WAKE];
  assign in_reset     = state_q[RESET];
  assign in_integrate = state_q[INTEGRATE];

  assign sel_onehot   = 4'b0001 << sel;
  assign sel_changed  = (row_q & sel_onehot) == 4'b0000;

  // next state
  always_comb begin
    state_d   = state_q;
    count_d   = count_q + 5'd1;
    shutter_d = shutter_q;
    row_d     = row_q;

    unique case (1'b1)
      in_off: begin
        if (!pd) begin
          state_d   = STATE_WAKE;
          count_d   = '0;
          row_d     = sel_onehot;
        end
      end

      in_wake: begin
        if (sel_changed) begin
          count_d   = '0;
          shutter_d = 1'b0;
          row_d     = sel_onehot;
        end else if (count_q == WAKE_END) begin
          state_d   = STATE_INTEGRATE;
          count_d   = '0;
        end else if (count_q == WAKE_SHUTTER_END) begin
          shutter_d = 1'b1;
        end
      end

      in_reset: begin
        if (sel_changed) begin
          count_d   = '0;
          shutter_d = 1'b0;
          row_d     = sel_onehot;
        end else if (count_q == RESET_END) begin
          state_d   = STATE_INTEGRATE;
          count_d   = '0;
        end else if (count_q == RESET_SHUTTER_END) begin
          shutter_d = 1'b1;
        end
      end

      in_integrate: begin
        count_d   = count_q;
        if (start || sel_changed) begin
          state_d   = STATE_RESET;
          count_d   = '0;
          shutter_d = 1'b0;
          row_d     = sel_onehot;
        end
      end

      default: begin
        state_d   = STATE_OFF;
        count_d   = '0;
        shutter_d = 1'b0;
      end
    endcase
  end

  // sequence registers
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state_q   <= STATE_OFF;
      count_q   <= '0;
      shutter_q <= 1'b0;
    end else begin
      state_q   <= state_d;
      count_q   <= count_d;
      shutter_q <= shutter_d;
    end
  end

  // registered channel, kept through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_q <= 4'b0001;
    end else begin
      row_q <= row_d;
    end
  end

  // outputs
  // Every output is a function of at most two registers and changes with one of them, except
  // on a channel change, where the deselected channel's rst and sh can see a skew-wide pulse.
  assign bias_pd = pd | in_off;
  assign busy    = ~in_integrate;
  assign row     = row_q;
  assign rst     = row_q & {4{busy}};
  assign sh      = ~row_q | {4{shutter_q}};

endmodule
