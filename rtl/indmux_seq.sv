`timescale 1ns / 1ps

module indmux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] sel,
    input  logic       start,
    input  logic [1:0] gain,
    output logic       busy,
    output logic       bias_pd,
    output logic [3:0] rst,
    output logic [3:0] sh,
    output logic [3:0] row,
    output logic       mode_low,
    output logic       mode_mid
);

  // Gray-coded states, so that every clocked transition changes one state bit
  localparam logic [1:0] OFF       = 2'b00;
  localparam logic [1:0] WAKE      = 2'b01;
  localparam logic [1:0] INTEGRATE = 2'b11;
  localparam logic [1:0] RESET     = 2'b10;

  // last count of each timed state, and its clocks with the shutter off
  localparam logic [4:0] WAKE_END   = 5'd31;
  localparam logic [4:0] RESET_END  = 5'd15;
  localparam logic [4:0] WAKE_SHUT  = 5'd8;
  localparam logic [4:0] RESET_SHUT = 5'd4;

  // gain codes, and the mode register as {mode_low, mode_mid}
  localparam logic [1:0] GAIN_LOW  = 2'b01;
  localparam logic [1:0] GAIN_HIGH = 2'b10;
  localparam logic [1:0] MODE_MID  = 2'b01;
  localparam logic [1:0] MODE_LOW  = 2'b10;
  localparam logic [1:0] MODE_HIGH = 2'b00;

  logic [1:0] sel_meta, sel_sync;
  logic       start_meta, start_sync;
  logic [1:0] gain_meta, gain_sync;
  logic [1:0] mode_q, gain_mode;
  logic       mode_load;
  logic [1:0] state_q, state_d;
  logic [4:0] count_q, count_d;
  logic [3:0] row_q, row_d;
  logic [3:0] sh_q, sh_d;
  logic [3:0] sel_onehot;
  logic       sel_changed;
  logic       clear_n;

  // pd clears the sequence, rst_n also clears the channel and the synchronisers
  assign clear_n = rst_n & ~pd;

  // input synchronisers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_meta   <= 2'd0;
      sel_sync   <= 2'd0;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      gain_meta  <= 2'd0;
      gain_sync  <= 2'd0;
    end else begin
      sel_meta   <= sel;
      sel_sync   <= sel_meta;
      start_meta <= start;
      start_sync <= start_meta;
      gain_meta  <= gain;
      gain_sync  <= gain_meta;
    end
  end

  // Any channel register other than the synchronised one-hot sel counts as a change, so a
  // register that has lost its one-hot code is reloaded with a full reset.
  assign sel_onehot  = 4'b0001 << sel_sync;
  assign sel_changed = row_q != sel_onehot;

  // next state
  always_comb begin
    state_d = state_q;
    count_d = count_q + 5'd1;
    row_d   = row_q;

    case (state_q)
      OFF: begin
        state_d = WAKE;
        count_d = '0;
        row_d   = sel_onehot;
      end

      WAKE, RESET: begin
        if (sel_changed) begin
          count_d = '0;
          row_d   = sel_onehot;
        end else if (count_q == (state_q == WAKE ? WAKE_END : RESET_END)) begin
          state_d = INTEGRATE;
          count_d = '0;
        end
      end

      INTEGRATE: begin
        count_d = '0;
        if (start_sync || sel_changed) begin
          state_d = RESET;
          row_d   = sel_onehot;
        end
      end
    endcase
  end

  // shutters, each from its own flop
  always_comb begin
    case (state_d)
      OFF:       sh_d = 4'b0000;
      WAKE:      sh_d = {4{count_d >= WAKE_SHUT}};
      RESET:     sh_d = ~row_d | {4{count_d >= RESET_SHUT}};
      INTEGRATE: sh_d = 4'b1111;
    endcase
  end

  // sequence registers
  // pd and rst_n release asynchronously. In OFF only state_q[0] has a next value other than
  // its cleared one, so a release at a clock edge can only delay WAKE by a clock.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state_q <= OFF;
      count_q <= '0;
      sh_q    <= 4'b0000;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
      sh_q    <= sh_d;
    end
  end

  // channel register, loaded at every clock in OFF and kept through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_q <= 4'b0001;
    end else begin
      row_q <= row_d;
    end
  end

  // gain mode, the reserved code included in the default
  always_comb begin
    case (gain_sync)
      GAIN_LOW:  gain_mode = MODE_LOW;
      GAIN_HIGH: gain_mode = MODE_HIGH;
      default:   gain_mode = MODE_MID;
    endcase
  end

  // The mode loads only on the edges into WAKE and into RESET, to keep it fixed within an
  // integration. A pd release reaches the mode flops through their data and the state flops
  // through their clear, and a release at a clock edge can therefore enter WAKE in the
  // previous mode, which then holds until the next RESET.
  assign mode_load = clear_n && ((state_q == OFF && state_d == WAKE) ||
                                 (state_q == INTEGRATE && state_d == RESET));

  // mode register, kept through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_q <= MODE_MID;
    end else if (mode_load) begin
      mode_q <= gain_mode;
    end
  end

  // outputs
  // busy and bias_pd follow the state bits, and row, sh and the mode are flops. rst is the one
  // output with two registers changing at an edge: on a channel change out of INTEGRATE, and on
  // rst_n, the old channel's rst can pulse for the skew between busy and its row flop.
  // Every reset switch is closed in OFF, so that each node is held at the drain, which is
  // grounded in power-down, while the cathode clamps have no bias.
  assign bias_pd  = pd | (state_q == OFF);
  assign busy     = state_q != INTEGRATE;
  assign row      = row_q;
  assign rst      = (state_q == OFF) ? 4'b1111 : row_q & {4{busy}};
  assign sh       = sh_q;
  assign mode_low = mode_q[1];
  assign mode_mid = mode_q[0];

endmodule
