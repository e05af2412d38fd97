module tb_filter;

  timeunit 1ns;
  timeprecision 1ps;

  logic        clk          = 1'b0;
  logic        rst_n        = 1'b1;
  logic        bb           = 1'b0;
  logic [10:0] count        = 11'd512;
  logic        overflow     = 1'b0;
  logic        strap_preset = 1'b1;
  logic        strap_track  = 1'b0;
  logic [7:0]  strap_tm     = 8'd0;
  logic [10:0] strap_int    = 11'd1024;
  logic [1:0]  strap_m      = 2'd3;
  logic [4:0]  strap_tc     = 5'd16;
  logic        reg_we       = 1'b0;
  logic [3:0]  reg_addr     = 4'd0;
  logic [31:0] reg_wdata    = 32'd0;

  logic [31:0] reg_rdata;
  logic [14:0] tm_c;
  logic [14:0] tm_f;
  logic [6:0]  int_t;
  logic [7:0]  int_b;
  logic [7:0]  pgain;
  logic [1:0]  m;
  logic [4:0]  tc;
  logic        en;
  logic        div_rst_n;
  logic        cnt_en;
  logic        cnt_clr;
  logic        lock;
  logic        fail;
  logic [1:0]  gear;
  logic [3:0]  state;
  logic [10:0] int_code;

  localparam logic [3:0] CLOSE  = 4'd5;
  localparam logic [3:0] LADDER = 4'd6;
  localparam logic [3:0] TRACK  = 4'd7;
  localparam logic [3:0] FAIL   = 4'd8;

  int passed = 0;
  int failed = 0;

  chetrim_logic dut (.*);

  always #5 clk = ~clk;

  task automatic check(input string what, input logic [31:0] got, input logic [31:0] expected);
    if (got === expected)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", what, got, expected);
    end
  endtask

  // One reference cycle: bb is set 1 ns after a rising edge, as the detector
  // would set it, and the outputs are read 1 ns after the next rising edge.
  task automatic step(input logic decision);
    bb = decision;
    @(posedge clk);
    #1;
  endtask

  task automatic run(input logic decision, input int cycles);
    repeat (cycles) step(decision);
  endtask

  // Resets with the given preset and leaves the logic 1 ns after the edge
  // that ends the blank cycle, so the next step makes the first update.
  task automatic restart(input logic [10:0] preset);
    rst_n     = 1'b0;
    bb        = 1'b0;
    strap_int = preset;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
  endtask

  task automatic write(input logic [3:0] address, input logic [31:0] data);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(posedge clk);
    #1 reg_we = 1'b0;
  endtask

  function automatic logic [31:0] thermometer(input int ones);
    return (32'd1 << ones) - 32'd1;
  endfunction

  // alternating decisions through the ladder (10 updates) and into tracking
  task automatic lock_up();
    for (int n = 1; n <= 18; n++)
      step(n[0]);
  endtask

  logic [7:0] track_pgain [4] = '{8'd3, 8'd3, 8'd4, 8'd4};
  int         decode_codes [12] = '{0, 1, 255, 256, 257, 1023, 1024, 1025, 1535, 1536, 1792, 2047};

  bit ok;
  int cycles;
  bit watch_pgain = 1'b0;
  int pgain_changes;

  always @(pgain)
    if (watch_pgain)
      pgain_changes++;

  initial begin
    // reset and release in preset mode
    strap_tm = 8'd153;
    strap_int = 11'd998;
    // reset falls as an edge, so the flops see it before any clock
    #0.5 rst_n = 1'b0;
    #0.5;
    check("div_rst_n in reset", div_rst_n, 0);
    check("en in reset in preset mode", en, 1);
    check("pgain in reset", pgain, 0);
    check("int_code shows the preset in reset", int_code, 998);
    check("tm_c shows the preset in reset", tm_c, thermometer(9));
    check("tm_f shows the preset in reset", tm_f, thermometer(9));
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
    #1;
    check("state one edge after release", state, CLOSE);
    check("div_rst_n while closing", div_rst_n, 0);
    check("int_code while closing", int_code, 998);
    repeat (2) @(posedge clk);
    #1;
    check("state at the first rung", state, LADDER);
    check("div_rst_n released at the first rung", div_rst_n, 1);
    check("pgain at the first rung", pgain, 160);
    strap_tm = 8'd0;

    // rungs end on reversals
    restart(11'd1024);
    for (int n = 1; n <= 12; n++) begin
      int expected;
      step(n[0]);
      expected = n < 2 ? 0 : n < 8 ? 1 : n < 10 ? 2 : 3;
      check($sformatf("gear after %0d alternating updates", n), gear, expected);
      check($sformatf("pgain after %0d alternating updates", n), pgain,
            expected == 0 ? 160 : expected == 1 ? 24 : expected == 2 ? 8 : 4);
    end

    // rungs end on their caps, and the integral follows each rung's step
    restart(11'd1024);
    run(1'b1, 23);
    check("gear before the first cap", gear, 0);
    check("int_code through the first rung", int_code, 1024);
    step(1'b1);
    check("gear at the first cap", gear, 1);
    run(1'b1, 15);
    check("gear before the second cap", gear, 1);
    step(1'b1);
    check("gear at the second cap", gear, 2);
    check("int_code after the second rung", int_code, 1072);
    run(1'b1, 12);
    check("gear at the third cap", gear, 3);
    check("int_code after the third rung", int_code, 1084);
    step(1'b1);
    check("int_code after one tracking step", int_code, 1085);
    step(1'b1);
    check("int_code after two tracking steps", int_code, 1085);
    step(1'b1);
    check("int_code after three tracking steps", int_code, 1086);

    // bb taken on the falling edge
    restart(11'd1024);
    run(1'b1, 40);
    check("int_code before the capture test", int_code, 1072);
    bb = 1'b0;
    @(posedge clk);
    #0.3 bb = 1'b1;
    #3.0 bb = 1'b0;
    #3.0 bb = 1'b1;
    @(posedge clk);
    #1;
    check("update ignores bb before the falling edge", int_code, 1070);
    bb = 1'b1;
    @(posedge clk);
    #1;
    check("update uses bb at the falling edge", int_code, 1071);

    // rails
    restart(11'd2040);
    run(1'b1, 60);
    check("int_code at the upper rail", int_code, 2047);
    check("int_t at the upper rail", int_t, 7'h7f);
    check("int_b at the upper rail", int_b, 8'hff);
    restart(11'd6);
    run(1'b0, 60);
    check("int_code at the lower rail", int_code, 0);
    check("int_t at the lower rail", int_t, 7'h00);
    check("int_b at the lower rail", int_b, 8'h00);

    // integral and TM decodes
    rst_n = 1'b0;
    foreach (decode_codes[k]) begin
      strap_int = 11'(decode_codes[k]);
      #1;
      check($sformatf("int_t at code %0d", decode_codes[k]), int_t, thermometer(decode_codes[k] / 256));
      check($sformatf("int_b at code %0d", decode_codes[k]), int_b, decode_codes[k] % 256);
    end
    ok = 1'b1;
    for (int code = 0; code < 256; code++) begin
      strap_tm = 8'(code);
      #1;
      ok &= tm_c === 15'(thermometer(code / 16)) && tm_f === 15'(thermometer(code % 16));
    end
    check("tm_c and tm_f over every code", ok, 1);
    strap_tm = 8'd0;

    // tracking pgain against M
    for (int value = 0; value < 4; value++) begin
      strap_m = 2'(value);
      restart(11'd1024);
      lock_up();
      check($sformatf("tracking pgain at M = %0d", value + 5), pgain, track_pgain[value]);
    end
    strap_m = 2'd3;

    // lock after eight tracking updates with short runs
    restart(11'd1024);
    for (int n = 1; n <= 17; n++)
      step(n[0]);
    check("no lock after seven tracking updates", lock, 0);
    step(1'b0);
    check("lock after eight tracking updates", lock, 1);

    restart(11'd1024);
    for (int n = 1; n <= 40; n++)
      step((n / 3) % 2 == 1);
    check("lock with runs of three", lock, 1);

    restart(11'd1024);
    ok = 1'b1;
    for (int n = 1; n <= 80; n++) begin
      step((n / 4) % 2 == 1);
      ok &= lock === 1'b0;
    end
    check("no lock with runs of four", ok, 1);

    restart(11'd1024);
    ok = 1'b1;
    for (int n = 1; n <= 80; n++) begin
      step(1'b1);
      ok &= lock === 1'b0;
    end
    check("no lock with bb held at 1", ok, 1);

    // loss of lock after 32 one-sided updates
    restart(11'd1024);
    lock_up();
    run(1'b1, 31);
    check("lock holds through 31 one-sided updates", lock, 1);
    step(1'b1);
    check("lock lost at 32 one-sided updates", lock, 0);
    check("loss acts at the next edge", state, TRACK);
    step(1'b1);
    check("closing again from the presets after a loss", state, CLOSE);
    reg_addr = 4'hb;
    #0.1;
    check("loss flag in status", reg_rdata[1], 1);
    check("loss count in status", reg_rdata[23:16], 1);

    // loss of lock at the upper rail
    restart(11'd2044);
    lock_up();
    check("lock below the rail", lock, 1);
    cycles = 0;
    while (lock === 1'b1 && cycles < 60) begin
      step(cycles % 3 != 2);
      cycles++;
    end
    check("lock lost at the upper rail", lock, 0);
    check("updates to the upper rail", cycles, 11);

    // frequency check in tracking: 512 counts expected at M = 8
    count = 11'd514;
    restart(11'd1024);
    lock_up();
    ok = 1'b1;
    for (int n = 1; n <= 150; n++) begin
      step(n[0]);
      ok &= lock === 1'b1;
    end
    check("lock holds with the count 2 off", ok, 1);
    count = 11'd509;
    restart(11'd1024);
    lock_up();
    cycles = 0;
    while (lock === 1'b1 && cycles < 150) begin
      step(cycles[0]);
      cycles++;
    end
    check("lock lost with the count 3 off", lock, 0);
    check("lost at the first check after lock", cycles, 58);
    count = 11'd512;
    overflow = 1'b1;
    restart(11'd1024);
    lock_up();
    cycles = 0;
    while (lock === 1'b1 && cycles < 150) begin
      step(cycles[0]);
      cycles++;
    end
    check("lock lost on overflow", lock, 0);
    overflow = 1'b0;

    // lock timeout, two retries, then the failure flag
    restart(11'd1024);
    cycles = 0;
    while (state !== FAIL && cycles < 400) begin
      step(1'b1);
      cycles++;
    end
    check("failure after the retries", fail, 1);
    check("three closings of 92 cycles", cycles > 3 * 92 && cycles < 3 * 92 + 12, 1);
    check("integral at mid-scale after the failure", int_code, 1024);
    check("dividers held after the failure", div_rst_n, 0);
    check("pgain off after the failure", pgain, 0);

    // a write to M clears lock and restarts
    restart(11'd1024);
    lock_up();
    check("locked before the write", lock, 1);
    write(4'h2, 32'd1);
    check("lock cleared by the write", lock, 0);
    check("sequence at start after the write", state, 0);
    check("M follows the write", m, 1);
    step(1'b0);
    check("closing after the start", state, CLOSE);
    write(4'h2, 32'd3);

    // register read back
    write(4'h7, 32'h10_3_00_a0);
    reg_addr = 4'h7;
    #0.1;
    check("rung 0 read back", reg_rdata, 32'h10_3_00_a0);
    write(4'h7, 32'h18_1_00_a0);

    // track mode: the tracking pgain from reset, with no change at the closing
    strap_track = 1'b1;
    rst_n = 1'b0;
    #0.5;
    check("tracking pgain in reset in track mode", pgain, 4);
    pgain_changes = 0;
    watch_pgain = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    cycles = 0;
    while (state !== TRACK && cycles < 8) begin
      step(1'b0);
      cycles++;
    end
    step(1'b1);
    watch_pgain = 1'b0;
    check("tracking reached in track mode", state, TRACK);
    check("pgain steady from reset to tracking", pgain_changes, 0);
    check("tracking pgain after the closing", pgain, 4);

    // track mode: straight into tracking, lock by the usual rule
    restart(11'd1024);
    check("track mode skips the ladder", state, TRACK);
    check("tracking gear from the release", gear, 3);
    check("tracking pgain from the release", pgain, 4);
    check("dividers released in track mode", div_rst_n, 1);
    check("no lock at the release", lock, 0);
    for (int n = 1; n <= 7; n++)
      step(n[0]);
    check("no lock after seven updates in track mode", lock, 0);
    step(1'b0);
    check("lock after eight updates in track mode", lock, 1);

    // track mode: the loss rules are armed before the first lock
    restart(11'd1024);
    run(1'b1, 31);
    check("no loss through 31 one-sided updates in track mode", state, TRACK);
    step(1'b1);
    step(1'b1);
    check("closing again after a loss in track mode", state, CLOSE);
    reg_addr = 4'hb;
    #0.1;
    check("loss count in track mode", reg_rdata[23:16], 1);
    repeat (2) step(1'b0);
    check("the closing after a loss takes the ladder", state, LADDER);

    // track mode: only a write that changes the bit restarts
    restart(11'd1024);
    write(4'h0, 32'h6);
    check("an unchanged track bit does not restart", state, TRACK);
    write(4'h0, 32'h2);
    check("a changed track bit restarts", state, 0);
    reg_addr = 4'h0;
    #0.1;
    check("control reads the track bit", reg_rdata, 32'h2);
    repeat (3) step(1'b0);
    check("preset mode alone takes the ladder", state, LADDER);
    strap_track = 1'b0;

    // search mode: overflow in every window reads as too fast, then fails
    strap_preset = 1'b0;
    overflow = 1'b1;
    count = 11'd0;
    restart(11'd1024);
    cycles = 0;
    while (state !== FAIL && cycles < 800) begin
      step(1'b0);
      cycles++;
    end
    reg_addr = 4'hc;
    #0.1;
    check("search with overflow fails", fail, 1);
    check("search with overflow ends at TM 0", tm_c === 15'd0 && tm_f === 15'd0, 1);
    check("no lock after a failed search", lock, 0);

    // search mode: an empty count reads as too slow and the preset is out of range
    overflow = 1'b0;
    count = 11'd0;
    restart(11'd1024);
    cycles = 0;
    while (state !== FAIL && cycles < 800) begin
      step(1'b0);
      cycles++;
    end
    check("search with no count fails", fail, 1);
    check("search with no count ends at TM 255", tm_c === 15'h7fff && tm_f === 15'h7fff, 1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
