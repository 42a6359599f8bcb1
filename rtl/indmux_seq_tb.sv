`timescale 1ns / 1ps

module indmux_seq_tb;

  localparam int OFF       = 0;
  localparam int WAKE      = 1;
  localparam int RESET     = 2;
  localparam int INTEGRATE = 3;

  localparam int WAKE_CLOCKS  = 32;
  localparam int WAKE_SHUT    = 8;
  localparam int RESET_CLOCKS = 16;
  localparam int RESET_SHUT   = 4;

  // gain codes, and the mode outputs as {mode_low, mode_mid}
  localparam logic [1:0] GAIN_MID      = 2'b00;
  localparam logic [1:0] GAIN_LOW      = 2'b01;
  localparam logic [1:0] GAIN_HIGH     = 2'b10;
  localparam logic [1:0] GAIN_RESERVED = 2'b11;
  localparam logic [1:0] MODE_MID      = 2'b01;
  localparam logic [1:0] MODE_LOW      = 2'b10;
  localparam logic [1:0] MODE_HIGH     = 2'b00;

  // rising edge at 250 ns into each 1 us period
  localparam real EDGE = 250.0;
  real offsets[11] = '{0.0, 100.0, 200.0, 249.9, 250.1, 300.0, 450.0, 600.0, 749.9, 750.1, 900.0};
  int  wake_counts[10] = '{0, 6, 7, 8, 12, 20, 28, 29, 30, 31};

  // each mode differs from the one before, the reserved code included
  logic [1:0] gain_cycle[6] = '{GAIN_LOW, GAIN_HIGH, GAIN_RESERVED, GAIN_LOW, GAIN_MID, GAIN_HIGH};
  int         gain_step = 0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] sel = 2'd0;
  logic       start = 1'b0;
  logic [1:0] gain = GAIN_HIGH;
  wire        busy;
  wire        bias_pd;
  wire  [3:0] rst;
  wire  [3:0] sh;
  wire  [3:0] row;
  wire        mode_low;
  wire        mode_mid;

  int    failures = 0;
  int    unknowns = 0;
  string phase = "";
  bit    forced = 1'b0;
  logic [3:0] forced_row = 4'b0000;

  indmux_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .sel(sel),
      .start(start),
      .gain(gain),
      .busy(busy),
      .bias_pd(bias_pd),
      .rst(rst),
      .sh(sh),
      .row(row),
      .mode_low(mode_low),
      .mode_mid(mode_mid)
  );

  // reference model of the sequence table
  int         m_state = OFF;
  int         m_count = 0;
  logic [3:0] m_row = 4'b0001;
  logic [3:0] m_sh = 4'b0000;
  logic [1:0] m_sel_meta = 2'd0;
  logic [1:0] m_sel_sync = 2'd0;
  logic       m_start_meta = 1'b0;
  logic       m_start_sync = 1'b0;
  logic [1:0] m_gain_meta = 2'd0;
  logic [1:0] m_gain_sync = 2'd0;
  logic [1:0] m_mode = MODE_MID;

  function automatic logic [3:0] onehot(input int channel);
    return 4'b0001 << channel;
  endfunction

  function automatic logic [1:0] mode_of(input logic [1:0] code);
    case (code)
      GAIN_LOW:  return MODE_LOW;
      GAIN_HIGH: return MODE_HIGH;
      default:   return MODE_MID;
    endcase
  endfunction

  function automatic logic [3:0] shutters(input int state, input int count,
                                          input logic [3:0] row_bits);
    case (state)
      OFF:     return 4'b0000;
      WAKE:    return (count >= WAKE_SHUT) ? 4'b1111 : 4'b0000;
      RESET:   return (count >= RESET_SHUT) ? 4'b1111 : ~row_bits;
      default: return 4'b1111;
    endcase
  endfunction

  always @(posedge clk) begin
    logic [3:0] wanted;
    if (rst_n) begin
      wanted = onehot(m_sel_sync);
      if (pd) begin
        m_row = wanted;
      end else begin
        case (m_state)
          OFF: begin
            m_state = WAKE;
            m_count = 0;
            m_row   = wanted;
            m_mode  = mode_of(m_gain_sync);
          end
          WAKE, RESET: begin
            if (m_row != wanted) begin
              m_count = 0;
              m_row   = wanted;
            end else if (m_count == ((m_state == WAKE) ? WAKE_CLOCKS : RESET_CLOCKS) - 1) begin
              m_state = INTEGRATE;
              m_count = 0;
            end else begin
              m_count++;
            end
          end
          default: begin
            if (m_start_sync || m_row != wanted) begin
              m_state = RESET;
              m_count = 0;
              m_row   = wanted;
              m_mode  = mode_of(m_gain_sync);
            end
          end
        endcase
      end
      m_sh         = shutters(m_state, m_count, m_row);
      m_sel_sync   = m_sel_meta;
      m_sel_meta   = sel;
      m_start_sync = m_start_meta;
      m_start_meta = start;
      m_gain_sync  = m_gain_meta;
      m_gain_meta  = gain;
    end
  end

  always @(pd or rst_n) begin
    if (!rst_n) begin
      m_row        = 4'b0001;
      m_sel_meta   = 2'd0;
      m_sel_sync   = 2'd0;
      m_start_meta = 1'b0;
      m_start_sync = 1'b0;
      m_gain_meta  = 2'd0;
      m_gain_sync  = 2'd0;
      m_mode       = MODE_MID;
    end
    if (pd || !rst_n) begin
      m_state = OFF;
      m_count = 0;
      m_sh    = 4'b0000;
    end
  end

  function automatic string state_name(input int state);
    case (state)
      OFF:     return "OFF";
      WAKE:    return "WAKE";
      RESET:   return "RESET";
      default: return "INTEGRATE";
    endcase
  endfunction

  // outputs against the model
  task automatic check(input string label);
    logic       want_busy, want_bias_pd;
    logic [3:0] want_rst;

    want_bias_pd = pd || m_state == OFF;
    want_busy    = m_state != INTEGRATE;
    want_rst     = m_state == OFF ? 4'b1111 : want_busy ? m_row : 4'b0000;

    if ((^{busy, bias_pd, rst, sh, row, mode_low, mode_mid}) === 1'bx) begin
      unknowns++;
      $display("%0d ns %s %s: unknown output, busy %b bias_pd %b rst %b sh %b row %b mode %b%b",
               $time, phase, label, busy, bias_pd, rst, sh, row, mode_low, mode_mid);
    end else if (busy !== want_busy || bias_pd !== want_bias_pd || rst !== want_rst ||
                 sh !== m_sh || row !== m_row || {mode_low, mode_mid} !== m_mode) begin
      failures++;
      $display("%0d ns %s %s: expected %s count %0d busy %b bias_pd %b rst %b sh %b row %b mode %b, got busy %b bias_pd %b rst %b sh %b row %b mode %b%b",
               $time, phase, label, state_name(m_state), m_count, want_busy, want_bias_pd,
               want_rst, m_sh, m_row, m_mode, busy, bias_pd, rst, sh, row, mode_low, mode_mid);
    end
  endtask

  // a fact stated by the scenario rather than the model
  task automatic expect_bits(input string label, input logic [3:0] got, input logic [3:0] want);
    if ((^got) === 1'bx) begin
      unknowns++;
      $display("%0d ns %s %s: unknown, got %b", $time, phase, label, got);
    end else if (got !== want) begin
      failures++;
      $display("%0d ns %s %s: expected %b, got %b", $time, phase, label, want, got);
    end
  endtask

  task automatic expect_mode(input string label, input logic [1:0] want);
    expect_bits(label, {2'b00, mode_low, mode_mid}, {2'b00, want});
  endtask

  task automatic expect_count(input string label, input int got, input int want);
    if (got != want) begin
      failures++;
      $display("%0d ns %s %s: expected %0d, got %0d", $time, phase, label, want, got);
    end
  endtask

  // glitches: an output bit that changes twice within 1 ns
  wire [15:0] outputs = {busy, bias_pd, rst, sh, row, mode_low, mode_mid};

  for (genvar i = 0; i < 16; i++) begin : glitch
    realtime changed = -10.0;
    always @(outputs[i]) begin
      if ($realtime > 1.0 && $realtime - changed < 1.0) begin
        failures++;
        $display("%0d ns %s: output bit %0d glitched", $time, phase, i);
      end
      changed = $realtime;
    end
  end

  // mode outputs known from reset on
  // rst_n is low from time zero without an edge, so the RTL flops take it at the first clock.
  initial begin
    @(posedge clk);
    #1;
    expect_mode("mode in rst_n", MODE_MID);
    forever begin
      @(mode_low or mode_mid);
      if ((^{mode_low, mode_mid}) === 1'bx) begin
        unknowns++;
        $display("%0d ns %s: unknown mode, mode_low %b mode_mid %b", $time, phase, mode_low,
                 mode_mid);
      end
    end
  end

  // length of each busy run on one channel, and its clocks with that shutter off
  logic [3:0] run_row = 4'b0000;
  int         run_clocks = 0;
  int         run_shut = 0;
  bit         run_opened = 1'b0;
  logic [3:0] done_row = 4'b0000;
  int         done_clocks = 0;
  int         done_shut = 0;

  task automatic watch_runs();
    if (!busy && run_row != 4'b0000) begin
      done_row    = run_row;
      done_clocks = run_clocks;
      done_shut   = run_shut;
      run_row     = 4'b0000;
    end else if (busy && !bias_pd && $onehot(rst)) begin
      if (rst != run_row) begin
        run_row    = rst;
        run_clocks = 0;
        run_shut   = 0;
        run_opened = 1'b0;
      end
      run_clocks++;
      if ((sh & rst) == 4'b0000) begin
        if (run_opened) begin
          failures++;
          $display("%0d ns %s: shutter closed again within a run", $time, phase);
        end
        run_shut++;
      end else begin
        run_opened = 1'b1;
      end
    end else begin
      run_row = 4'b0000;
    end
  endtask

  // a forced channel register is held, on the gates, until just after the next edge
  task automatic force_row(input logic [3:0] value);
`ifdef GATES
    // the row flops drive the row port directly in the synthesised netlist
    forced_row = value;
    force dut.row = forced_row;
    forced = 1'b1;
`else
    forced_row = value;
    force dut.row_q = forced_row;
    release dut.row_q;
`endif
    m_row   = value;
    run_row = 4'b0000;
  endtask

  task automatic force_and_check(input logic [3:0] value);
    #100;
    force_row(value);
    #10;
    check("forced");
  endtask

  task automatic rise();
    #(EDGE) clk = 1'b1;
    #1;
`ifdef GATES
    if (forced) begin
      release dut.row;
      forced = 1'b0;
    end
`endif
    #1 check("after edge");
  endtask

  task automatic fall();
    #(498.0) clk = 1'b0;
    #(250.0);
    check("mid period");
    watch_runs();
  endtask

  task automatic tick(input int cycles = 1);
    repeat (cycles) begin
      rise();
      fall();
    end
  endtask

  // one period with an input changed at an offset from its start
  task automatic tick_sel(input real offset, input logic [1:0] value);
    fork
      begin
        #(offset) sel = value;
      end
      tick();
    join
  endtask

  task automatic tick_sel_bits(input real offset0, input real offset1, input logic [1:0] value);
    fork
      begin
        #(offset0) sel[0] = value[0];
      end
      begin
        #(offset1) sel[1] = value[1];
      end
      tick();
    join
  endtask

  task automatic tick_gain(input real offset, input logic [1:0] value);
    fork
      begin
        #(offset) gain = value;
      end
      tick();
    join
  endtask

  task automatic tick_gain_bits(input real offset0, input real offset1, input logic [1:0] value);
    fork
      begin
        #(offset0) gain[0] = value[0];
      end
      begin
        #(offset1) gain[1] = value[1];
      end
      tick();
    join
  endtask

  function automatic logic [1:0] next_gain();
    logic [1:0] code;
    do begin
      code = gain_cycle[gain_step % 6];
      gain_step++;
    end while (mode_of(code) == mode_of(gain));
    return code;
  endfunction

  task automatic tick_start(input real offset, input real width);
    fork
      begin
        #(offset) start = 1'b1;
        #(width) start = 1'b0;
      end
    join_none
    tick();
  endtask

  // periods, counting the current one, until a condition holds at mid period
  task automatic periods_until_busy(output int periods);
    periods = 1;
    while (!busy && periods < 10) begin
      tick();
      periods++;
    end
  endtask

  task automatic periods_until_row(input int channel, output int periods);
    periods = 1;
    while (rst !== onehot(channel) && periods < 10) begin
      tick();
      periods++;
    end
  endtask

  // run to INTEGRATE on a channel and check its last busy run
  task automatic finish(input string label, input int channel, input int clocks, input int shut);
    int limit;
    limit = 0;
    while (!(busy === 1'b0 && row === onehot(channel)) && limit < 80) begin
      tick();
      limit++;
    end
    expect_bits({label, " channel at integrate"}, row, onehot(channel));
    expect_bits({label, " last run channel"}, done_row, onehot(channel));
    expect_count({label, " last run clocks"}, done_clocks, clocks);
    expect_count({label, " last run shutter off"}, done_shut, shut);
    done_row = 4'b0000;
  endtask

  task automatic begin_reset();
    int periods;
    tick_start(600.0, 1000.0);
    periods_until_busy(periods);
    expect_count("start to busy, periods", periods, 4);
  endtask

  task automatic advance_to(input int count);
    while (m_count < count) tick();
  endtask

  task automatic wake_from_off();
    pd = 1'b1;
    #20;
    check("pd high");
    expect_bits("shutters in OFF", sh, 4'b0000);
    pd = 1'b0;
    tick();
  endtask

  // pd with the clock stopped, then a full wake
  task automatic power_down(input string label);
    phase = label;
    pd = 1'b1;
    #20;
    check("pd high");
    expect_bits("bias_pd", {3'b000, bias_pd}, 4'b0001);
    expect_bits("shutters in OFF", sh, 4'b0000);
    #5000;
    check("pd high, no clock");
    pd = 1'b0;
    #5000;
    check("pd low, no clock");
    pd = 1'b1;
    #20;
    check("pd high again");
    tick(2);
    pd = 1'b0;
    #20;
    check("pd released");
    tick();
    finish("wake", sel, WAKE_CLOCKS, WAKE_SHUT);
  endtask

  initial begin
    int channel;
    int next;
    int periods;
    logic [1:0] code;
    logic [1:0] old_mode;
    logic [1:0] loaded;

`ifdef GATES
    $display("indmux_seq_tb: gate netlist");
`else
    $display("indmux_seq_tb: rtl");
`endif

    // reset and power-down
    phase = "reset";
    tick(2);
    rst_n = 1'b1;
    #20;
    check("rst_n released");
    tick(3);
    expect_bits("shutters in OFF", sh, 4'b0000);
    expect_bits("rst in OFF", rst, 4'b1111);

    // first wake, shutters at each edge around WAKE clock 8
    phase = "first wake";
    pd = 1'b0;
    #20;
    check("pd released");
    tick();
    advance_to(5);
    for (int count = 5; count < 11; count++) begin
      #(EDGE - 1.0);
      expect_bits($sformatf("shutters before edge to count %0d", count + 1), sh,
                  (count >= WAKE_SHUT) ? 4'b1111 : 4'b0000);
      #1 clk = 1'b1;
      #2;
      expect_bits($sformatf("shutters after edge to count %0d", count + 1), sh,
                  (count + 1 >= WAKE_SHUT) ? 4'b1111 : 4'b0000);
      check("after edge");
      fall();
    end
    finish("first wake", 0, WAKE_CLOCKS, WAKE_SHUT);

    // INTEGRATE, then with the clock stopped
    phase = "integrate";
    tick(5);
    expect_bits("shutters in INTEGRATE", sh, 4'b1111);
    #50000;
    check("clock stopped");

    // start: latency through the synchroniser
    phase = "start before edge";
    tick_start(100.0, 1000.0);
    periods_until_busy(periods);
    expect_count("periods to busy", periods, 3);
    finish("start before edge", 0, RESET_CLOCKS, RESET_SHUT);
    tick(2);
    phase = "start after edge";
    tick_start(600.0, 1000.0);
    periods_until_busy(periods);
    expect_count("periods to busy", periods, 4);
    finish("start after edge", 0, RESET_CLOCKS, RESET_SHUT);
    tick(2);

    // start that spans no rising edge is not seen
    phase = "start between edges";
    tick_start(300.0, 400.0);
    tick(6);
    expect_bits("busy", {3'b000, busy}, 4'b0000);

    // start held into RESET gives one reset
    phase = "start held";
    tick_start(600.0, 3000.0);
    periods_until_busy(periods);
    finish("start held", 0, RESET_CLOCKS, RESET_SHUT);
    tick(6);
    expect_bits("busy after one reset", {3'b000, busy}, 4'b0000);

    // shutters in RESET: deselected open, selected closed for its first clocks
    phase = "shutters in reset";
    begin_reset();
    expect_bits("count 0", sh, 4'b1110);
    advance_to(RESET_SHUT - 1);
    expect_bits("last closed count", sh, 4'b1110);
    tick();
    expect_bits("first open count", sh, 4'b1111);
    finish("shutters in reset", 0, RESET_CLOCKS, RESET_SHUT);

    // sel change at each phase of the clock in INTEGRATE
    channel = 0;
    foreach (offsets[i]) begin
      phase = $sformatf("sel in integrate at %.1f ns", offsets[i]);
      next = (channel + 1 + i % 3) % 4;
      tick(2);
      tick_sel(offsets[i], next[1:0]);
      periods_until_busy(periods);
      expect_count("periods to busy", periods, (offsets[i] < EDGE) ? 3 : 4);
      finish(phase, next, RESET_CLOCKS, RESET_SHUT);
      channel = next;
    end

    // sel change at each phase of the clock in RESET
    foreach (offsets[i]) begin
      phase = $sformatf("sel in reset at %.1f ns", offsets[i]);
      next = (channel + 1 + i % 3) % 4;
      begin_reset();
      advance_to(6);
      tick_sel(offsets[i], next[1:0]);
      periods_until_row(next, periods);
      expect_count("periods to new channel", periods, (offsets[i] < EDGE) ? 3 : 4);
      expect_count("new channel count", m_count, 0);
      finish(phase, next, RESET_CLOCKS, RESET_SHUT);
      channel = next;
    end

    // sel change at every RESET count; from count 14 the old reset ends first
    for (int count = 0; count < RESET_CLOCKS; count++) begin
      phase = $sformatf("sel at reset count %0d", count);
      next = (channel + 1 + count % 3) % 4;
      begin_reset();
      advance_to(count);
      tick_sel(100.0, next[1:0]);
      finish(phase, next, RESET_CLOCKS, RESET_SHUT);
      channel = next;
    end

    // sel change during WAKE; from count 30 WAKE ends first and RESET follows
    foreach (wake_counts[pass]) begin
      int count;
      count = wake_counts[pass];
      phase = $sformatf("sel at wake count %0d", count);
      next = (channel + 1 + pass % 3) % 4;
      wake_from_off();
      advance_to(count);
      tick_sel(100.0, next[1:0]);
      if (count < WAKE_CLOCKS - 2) begin
        finish(phase, next, WAKE_CLOCKS, WAKE_SHUT);
      end else begin
        finish(phase, next, RESET_CLOCKS, RESET_SHUT);
      end
      channel = next;
    end

    // sel bits resolving at different edges, as a metastable synchroniser may
    phase = "sel bits split in integrate";
    sel = 2'd0;
    tick(4);
    begin_reset();
    finish(phase, 0, RESET_CLOCKS, RESET_SHUT);
    tick_sel_bits(EDGE - 0.1, EDGE + 0.1, 2'd3);
    periods_until_row(1, periods);
    expect_count("periods to channel 1", periods, 3);
    tick();
    expect_bits("channel 3 one clock later", rst, 4'b1000);
    finish(phase, 3, RESET_CLOCKS, RESET_SHUT);

    phase = "sel bits split in reset";
    begin_reset();
    advance_to(8);
    tick_sel_bits(EDGE + 0.1, EDGE - 0.1, 2'd0);
    finish(phase, 0, RESET_CLOCKS, RESET_SHUT);

    // forced channel register: two hot bits and none, in each state
    phase = "forced 1001 in integrate";
    sel = 2'd3;
    tick(4);
    finish("sel 3", 3, RESET_CLOCKS, RESET_SHUT);
    tick(2);
    force_and_check(4'b1001);
    #50000;
    check("forced, clock stopped");
    tick();
    finish(phase, 3, RESET_CLOCKS, RESET_SHUT);

    phase = "forced 0000 in integrate";
    tick(2);
    force_and_check(4'b0000);
    tick();
    finish(phase, 3, RESET_CLOCKS, RESET_SHUT);

    phase = "forced 1100 in reset";
    begin_reset();
    advance_to(6);
    force_and_check(4'b1100);
    expect_bits("rst while forced", rst, 4'b1100);
    tick();
    expect_count("count after mend", m_count, 0);
    finish(phase, 3, RESET_CLOCKS, RESET_SHUT);

    phase = "forced 0000 in reset";
    begin_reset();
    advance_to(10);
    force_and_check(4'b0000);
    tick();
    finish(phase, 3, RESET_CLOCKS, RESET_SHUT);

    phase = "forced 0110 in wake";
    wake_from_off();
    advance_to(12);
    force_and_check(4'b0110);
    tick();
    expect_bits("shutters after mend", sh, 4'b0000);
    finish(phase, 3, WAKE_CLOCKS, WAKE_SHUT);

    phase = "forced 1010 in off";
    pd = 1'b1;
    force_and_check(4'b1010);
    pd = 1'b0;
    tick();
    finish(phase, 3, WAKE_CLOCKS, WAKE_SHUT);

    // pd in each state with the clock stopped
    tick(2);
    power_down("pd in integrate");

    wake_from_off();
    advance_to(3);
    power_down("pd in wake, count 3");
    wake_from_off();
    advance_to(20);
    power_down("pd in wake, count 20");

    begin_reset();
    advance_to(2);
    power_down("pd in reset, count 2");
    begin_reset();
    advance_to(10);
    power_down("pd in reset, count 10");

    phase = "off, pd low";
    pd = 1'b1;
    #20;
    pd = 1'b0;
    #3000;
    check("clock stopped");
    power_down("pd in off");

    // sel during OFF, with the clock running and with it stopped
    phase = "sel in off, clocked";
    pd = 1'b1;
    #20;
    sel = 2'd2;
    tick(3);
    expect_bits("row follows sel", row, 4'b0100);
    expect_bits("every rst in OFF", rst, 4'b1111);
    pd = 1'b0;
    tick();
    finish(phase, 2, WAKE_CLOCKS, WAKE_SHUT);

    phase = "sel in off, no clock";
    pd = 1'b1;
    #20;
    sel = 2'd1;
    #3000;
    check("clock stopped");
    expect_bits("row keeps the old channel", row, 4'b0100);
    pd = 1'b0;
    tick();
    expect_bits("wake on the old channel", row, 4'b0100);
    finish(phase, 1, WAKE_CLOCKS, WAKE_SHUT);

    // rst_n in INTEGRATE with the clock stopped
    phase = "rst_n";
    sel = 2'd3;
    tick(4);
    finish("sel 3", 3, RESET_CLOCKS, RESET_SHUT);
    rst_n = 1'b0;
    #20;
    check("rst_n low");
    expect_bits("channel after rst_n", row, 4'b0001);
    #3000;
    rst_n = 1'b1;
    #20;
    check("rst_n released");
    tick();
    finish(phase, 3, WAKE_CLOCKS, WAKE_SHUT);

    // the rst_n above left the default mode, although gain is high
    phase = "mode after rst_n";
    expect_mode("at INTEGRATE", MODE_MID);
    begin_reset();
    expect_mode("at RESET", MODE_HIGH);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);

    // gain in OFF at each phase, loaded at the edge into WAKE two edges after it is sampled
    foreach (offsets[i]) begin
      phase = $sformatf("gain in off at %.1f ns", offsets[i]);
      old_mode = mode_of(gain);
      code = next_gain();
      loaded = (offsets[i] < EDGE) ? mode_of(code) : old_mode;
      pd = 1'b1;
      tick(2);
      tick_gain(offsets[i], code);
      tick();
      expect_mode("held in OFF", old_mode);
      pd = 1'b0;
      tick();
      expect_bits("busy at WAKE", {3'b000, busy}, 4'b0001);
      expect_mode("at WAKE", loaded);
      finish(phase, sel, WAKE_CLOCKS, WAKE_SHUT);
      expect_mode("at INTEGRATE", loaded);
      begin_reset();
      expect_mode("at next RESET", mode_of(code));
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    end

    // gain in WAKE at each phase, held until RESET
    foreach (offsets[i]) begin
      phase = $sformatf("gain in wake at %.1f ns", offsets[i]);
      old_mode = mode_of(gain);
      code = next_gain();
      wake_from_off();
      advance_to(12);
      tick_gain(offsets[i], code);
      finish(phase, sel, WAKE_CLOCKS, WAKE_SHUT);
      expect_mode("at INTEGRATE", old_mode);
      begin_reset();
      expect_mode("at RESET", mode_of(code));
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    end

    // gain in INTEGRATE at each phase, one period after start
    foreach (offsets[i]) begin
      phase = $sformatf("gain in integrate at %.1f ns", offsets[i]);
      old_mode = mode_of(gain);
      code = next_gain();
      loaded = (offsets[i] < EDGE) ? mode_of(code) : old_mode;
      tick(2);
      tick_start(600.0, 1000.0);
      tick_gain(offsets[i], code);
      tick();
      expect_bits("busy before RESET", {3'b000, busy}, 4'b0000);
      tick();
      expect_bits("busy at RESET", {3'b000, busy}, 4'b0001);
      expect_mode("at RESET", loaded);
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
      expect_mode("at INTEGRATE", loaded);
      begin_reset();
      expect_mode("at next RESET", mode_of(code));
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    end

    // gain in RESET at each phase, held until the next RESET
    foreach (offsets[i]) begin
      phase = $sformatf("gain in reset at %.1f ns", offsets[i]);
      old_mode = mode_of(gain);
      code = next_gain();
      begin_reset();
      expect_mode("at RESET", old_mode);
      advance_to(6);
      tick_gain(offsets[i], code);
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
      expect_mode("at INTEGRATE", old_mode);
      begin_reset();
      expect_mode("at next RESET", mode_of(code));
      finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    end

    // a sel change that restarts RESET or WAKE keeps the mode
    phase = "sel restarts reset";
    old_mode = mode_of(gain);
    code = next_gain();
    next = (sel + 1) % 4;
    begin_reset();
    advance_to(4);
    tick_gain(100.0, code);
    tick(2);
    tick_sel(100.0, next[1:0]);
    finish(phase, next, RESET_CLOCKS, RESET_SHUT);
    expect_mode("at INTEGRATE", old_mode);
    begin_reset();
    expect_mode("at next RESET", mode_of(code));
    finish(phase, next, RESET_CLOCKS, RESET_SHUT);

    phase = "sel restarts wake";
    old_mode = mode_of(gain);
    code = next_gain();
    next = (sel + 1) % 4;
    wake_from_off();
    advance_to(4);
    tick_gain(100.0, code);
    tick(2);
    tick_sel(100.0, next[1:0]);
    finish(phase, next, WAKE_CLOCKS, WAKE_SHUT);
    expect_mode("at INTEGRATE", old_mode);
    begin_reset();
    expect_mode("at RESET", mode_of(code));
    finish(phase, next, RESET_CLOCKS, RESET_SHUT);

    // gain bits resolving at different edges, so the code between them is loaded
    phase = "gain bits split before reset";
    gain = GAIN_LOW;
    begin_reset();
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    expect_mode("low", MODE_LOW);
    tick(2);
    tick_start(600.0, 1000.0);
    tick_gain_bits(EDGE - 0.1, EDGE + 0.1, GAIN_HIGH);
    tick(2);
    expect_mode("at RESET", MODE_MID);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    expect_mode("at INTEGRATE", MODE_MID);
    begin_reset();
    expect_mode("at next RESET", MODE_HIGH);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);

    // reserved code, from the high and from the low mode
    phase = "reserved code";
    gain = GAIN_RESERVED;
    begin_reset();
    expect_mode("from high", MODE_MID);
    expect_bits("mode_low and mode_mid", {2'b00, mode_low, mode_mid}, 4'b0001);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    gain = GAIN_LOW;
    begin_reset();
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    expect_mode("low", MODE_LOW);
    gain = GAIN_RESERVED;
    begin_reset();
    expect_mode("from low", MODE_MID);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);

    // rst_n gives the default at once, and at the first WAKE while the synchroniser is clear
    phase = "rst_n, mode";
    gain = GAIN_LOW;
    begin_reset();
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    expect_mode("low", MODE_LOW);
    rst_n = 1'b0;
    #20;
    check("rst_n low");
    expect_mode("in rst_n", MODE_MID);
    #3000;
    rst_n = 1'b1;
    #20;
    check("rst_n released");
    tick();
    expect_mode("first WAKE", MODE_MID);
    finish(phase, sel, WAKE_CLOCKS, WAKE_SHUT);
    expect_mode("at INTEGRATE", MODE_MID);
    begin_reset();
    expect_mode("at RESET", MODE_LOW);
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);

    phase = "rst_n in power-down, mode";
    gain = GAIN_HIGH;
    begin_reset();
    finish(phase, sel, RESET_CLOCKS, RESET_SHUT);
    expect_mode("high", MODE_HIGH);
    pd = 1'b1;
    #20;
    rst_n = 1'b0;
    #20;
    check("rst_n low");
    expect_mode("in rst_n", MODE_MID);
    rst_n = 1'b1;
    tick(3);
    expect_mode("held in OFF", MODE_MID);
    pd = 1'b0;
    tick();
    expect_mode("at WAKE", MODE_HIGH);
    finish(phase, sel, WAKE_CLOCKS, WAKE_SHUT);

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
