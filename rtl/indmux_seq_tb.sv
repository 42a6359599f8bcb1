`timescale 1ns / 1ps

module indmux_seq_tb;

  localparam int S_OFF       = 0;
  localparam int S_WAKE      = 1;
  localparam int S_RESET     = 2;
  localparam int S_INTEGRATE = 3;

  localparam int WAKE_CLOCKS  = 32;
  localparam int WAKE_SHUT    = 8;
  localparam int RESET_CLOCKS = 16;
  localparam int RESET_SHUT   = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic [1:0] sel = 2'd0;
  logic       start = 1'b0;
  wire        busy;
  wire        bias_pd;
  wire  [3:0] rst;
  wire  [3:0] sh;
  wire  [3:0] row;

  int failures = 0;
  int unknowns = 0;
  int channel = 0;

  indmux_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd),
      .sel(sel),
      .start(start),
      .busy(busy),
      .bias_pd(bias_pd),
      .rst(rst),
      .sh(sh),
      .row(row)
  );

  // one 1 us period, returning 250 ns after the falling edge
  task automatic clock(input int cycles = 1);
    repeat (cycles) begin
      #250 clk = 1'b1;
      #500 clk = 1'b0;
      #250;
    end
  endtask

  function automatic string state_name(input int state);
    case (state)
      S_OFF:   return "OFF";
      S_WAKE:  return "WAKE";
      S_RESET: return "RESET";
      default: return "INTEGRATE";
    endcase
  endfunction

  task automatic count_unknown(input string label, input string name, input logic [3:0] value);
    if ($isunknown(value)) begin
      unknowns++;
      $display("%0t ns %s: %s is unknown (%b)", $time, label, name, value);
    end
  endtask

  task automatic check(input string label, input int state, input int ch, input bit open);
    logic       exp_busy, exp_bias_pd;
    logic [3:0] exp_row, exp_rst, exp_sh;

    exp_bias_pd = (state == S_OFF);
    exp_busy    = (state != S_INTEGRATE);
    exp_row     = 4'b0001 << ch;
    exp_rst     = exp_busy ? exp_row : 4'b0000;
    exp_sh      = (open || state == S_INTEGRATE) ? 4'b1111 : ~exp_row;

    count_unknown(label, "busy", {3'b000, busy});
    count_unknown(label, "bias_pd", {3'b000, bias_pd});
    count_unknown(label, "rst", rst);
    count_unknown(label, "sh", sh);
    count_unknown(label, "row", row);

    if (busy !== exp_busy || bias_pd !== exp_bias_pd || rst !== exp_rst ||
        sh !== exp_sh || row !== exp_row) begin
      failures++;
      $display("%0t ns %s: expected %s ch%0d busy %b bias_pd %b rst %b sh %b row %b, got busy %b bias_pd %b rst %b sh %b row %b",
               $time, label, state_name(state), ch, exp_busy, exp_bias_pd, exp_rst, exp_sh, exp_row,
               busy, bias_pd, rst, sh, row);
    end
  endtask

  // walk a timed state from its first clock and end in INTEGRATE
  task automatic run_timed(input string label, input int state, input int clocks, input int shut);
    for (int count = 0; count < clocks; count++) begin
      check($sformatf("%s %s count %0d", label, state_name(state), count), state, channel,
            count >= shut);
      clock();
    end
    check({label, " integrate"}, S_INTEGRATE, channel, 1'b1);
  endtask

  task automatic run_wake(input string label);
    run_timed(label, S_WAKE, WAKE_CLOCKS, WAKE_SHUT);
  endtask

  task automatic run_reset(input string label);
    run_timed(label, S_RESET, RESET_CLOCKS, RESET_SHUT);
  endtask

  // walk into a timed state up to a given count
  task automatic advance(input string label, input int state, input int count, input int shut);
    for (int step = 0; step < count; step++) begin
      check($sformatf("%s %s count %0d", label, state_name(state), step), state, channel,
            step >= shut);
      clock();
    end
  endtask

  // pd with the clock stopped, then a wake-up
  task automatic power_down(input string label);
    pd = 1'b1;
    #20;
    check({label, " pd high"}, S_OFF, channel, 1'b0);
    #5000;
    check({label, " pd high, no clock"}, S_OFF, channel, 1'b0);
    pd = 1'b0;
    #5000;
    check({label, " pd low, no clock"}, S_OFF, channel, 1'b0);
    pd = 1'b1;
    #20;
    check({label, " pd high again"}, S_OFF, channel, 1'b0);
    clock(2);
    check({label, " pd high, clocked"}, S_OFF, channel, 1'b0);
    pd = 1'b0;
    #20;
    check({label, " pd released"}, S_OFF, channel, 1'b0);
    clock();
    channel = sel;
    run_wake({label, " wake"});
  endtask

  task automatic begin_reset(input string label);
    start = 1'b1;
    clock();
    start = 1'b0;
    #1;
  endtask

  initial begin
`ifdef GATES
    $display("indmux_seq_tb: gate netlist");
`else
    $display("indmux_seq_tb: rtl");
`endif

    // reset and power-down
    clock(2);
    rst_n = 1'b1;
    #20;
    check("reset released", S_OFF, 0, 1'b0);
    clock(3);
    check("pd held", S_OFF, 0, 1'b0);

    // wake and integrate
    pd = 1'b0;
    #20;
    check("pd released", S_OFF, 0, 1'b0);
    clock();
    channel = 0;
    run_wake("first");
    for (int step = 0; step < 5; step++) begin
      clock();
      check($sformatf("integrate %0d", step), S_INTEGRATE, channel, 1'b1);
    end
    #50000;
    check("integrate, clock stopped", S_INTEGRATE, channel, 1'b1);

    // start in INTEGRATE
    begin_reset("start");
    run_reset("start");
    clock(3);
    check("start held low", S_INTEGRATE, channel, 1'b1);

    // start held into RESET is ignored there
    start = 1'b1;
    clock();
    for (int count = 0; count < RESET_CLOCKS; count++) begin
      if (count == 2) start = 1'b0;
      check($sformatf("start held RESET count %0d", count), S_RESET, channel, count >= RESET_SHUT);
      clock();
    end
    check("start held integrate", S_INTEGRATE, channel, 1'b1);

    // sel change in INTEGRATE
    sel = 2'd1;
    clock();
    channel = 1;
    run_reset("sel in integrate");

    // sel change at every RESET count
    for (int count = 0; count < RESET_CLOCKS; count++) begin
      int next;
      string label;
      label = $sformatf("sel at reset count %0d", count);
      next = (channel + 1 + count % 3) % 4;
      begin_reset(label);
      advance(label, S_RESET, count, RESET_SHUT);
      check({label, " before"}, S_RESET, channel, count >= RESET_SHUT);
      sel = next[1:0];
      clock();
      channel = next;
      run_reset({label, " restarted"});
    end

    // sel change during WAKE
    for (int pass = 0; pass < 5; pass++) begin
      int count;
      int next;
      string label;
      count = (pass == 0) ? 0 : (pass == 1) ? 7 : (pass == 2) ? 8 : (pass == 3) ? 20 : 31;
      label = $sformatf("sel at wake count %0d", count);
      next  = (channel + 1 + pass % 3) % 4;
      pd = 1'b1;
      #20;
      check({label, " pd"}, S_OFF, channel, 1'b0);
      pd = 1'b0;
      clock();
      channel = sel;
      advance(label, S_WAKE, count, WAKE_SHUT);
      check({label, " before"}, S_WAKE, channel, count >= WAKE_SHUT);
      sel = next[1:0];
      clock();
      channel = next;
      run_wake({label, " restarted"});
    end

    // pd in INTEGRATE
    clock(2);
    power_down("pd in integrate");

    // pd in WAKE
    pd = 1'b1;
    #20;
    pd = 1'b0;
    clock();
    channel = sel;
    advance("pd in wake", S_WAKE, 3, WAKE_SHUT);
    power_down("pd in wake, count 3");
    pd = 1'b1;
    #20;
    pd = 1'b0;
    clock();
    channel = sel;
    advance("pd in wake", S_WAKE, 20, WAKE_SHUT);
    power_down("pd in wake, count 20");

    // pd in RESET
    begin_reset("pd in reset");
    advance("pd in reset", S_RESET, 2, RESET_SHUT);
    power_down("pd in reset, count 2");
    begin_reset("pd in reset");
    advance("pd in reset", S_RESET, 10, RESET_SHUT);
    power_down("pd in reset, count 10");

    // pd in OFF with pd low and the clock stopped
    pd = 1'b1;
    #20;
    pd = 1'b0;
    #3000;
    check("off, pd low", S_OFF, channel, 1'b0);
    power_down("pd in off");

    // sel set to 2 during OFF
    sel = 2'd1;
    begin_reset("channel 1");
    channel = 1;
    run_reset("channel 1");
    pd = 1'b1;
    #20;
    sel = 2'd2;
    clock(3);
    check("sel 2 in off", S_OFF, 1, 1'b0);
    pd = 1'b0;
    #20;
    check("sel 2, pd released", S_OFF, 1, 1'b0);
    clock();
    channel = 2;
    run_wake("sel 2 after wake");
    clock(4);
    check("sel 2 integrate", S_INTEGRATE, 2, 1'b1);

    // sel held at 2 through power-down
    pd = 1'b1;
    clock(4);
    pd = 1'b0;
    clock();
    run_wake("sel 2 held");

    // rst_n in INTEGRATE, clock stopped
    sel = 2'd3;
    begin_reset("channel 3");
    channel = 3;
    run_reset("channel 3");
    rst_n = 1'b0;
    #20;
    check("rst_n low", S_OFF, 0, 1'b0);
    #3000;
    rst_n = 1'b1;
    #20;
    check("rst_n released", S_OFF, 0, 1'b0);
    clock();
    channel = 3;
    run_wake("after rst_n");

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
