module tb_filter;

  timeunit 1ns;
  timeprecision 1ps;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b0;
  logic        bb         = 1'b0;
  logic        cfg_preset = 1'b1;
  logic [7:0]  cfg_tm     = 8'h00;
  logic [9:0]  cfg_int    = 10'd512;
  logic [1:0]  cfg_m      = 2'd3;
  logic [4:0]  cfg_tc     = 5'd16;

  logic [14:0] tm_c;
  logic [14:0] tm_f;
  logic [6:0]  int_t;
  logic [6:0]  int_b;
  logic [7:0]  pgain;
  logic [1:0]  m;
  logic [4:0]  tc;
  logic        en;
  logic        div_rst_n;
  logic        lock;
  logic [1:0]  gear;
  logic [9:0]  int_code;

  int passed = 0;
  int failed = 0;

  // a ladder of round numbers, so the expected codes below are easy to follow
  chetrim_logic #(
    .RUNG0_CYCLES(8'd4), .RUNG1_CYCLES(8'd4), .RUNG2_CYCLES(8'd6),
    .RUNG0_PGAIN(8'd200), .RUNG1_PGAIN(8'd46), .RUNG2_PGAIN(8'd11), .TRACK_BASE(8'd3),
    .RUNG0_STEP(8'd64), .RUNG1_STEP(8'd32), .RUNG2_STEP(8'd16), .TRACK_STEP(8'd2)
  ) dut (.*);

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

  // Leaves the logic 1 ns after the first rising edge of the first rung, so
  // the next step makes the first integral update.
  task automatic restart(input logic [9:0] preset);
    rst_n   = 1'b0;
    cfg_int = preset;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (3) step(1'b0);
  endtask

  task automatic run(input logic decision, input int cycles);
    repeat (cycles) step(decision);
  endtask

  function automatic logic [31:0] thermometer(input int count);
    return (32'd1 << count) - 32'd1;
  endfunction

  logic [7:0] expected_pgain [4] = '{8'd200, 8'd46, 8'd11, 8'd3};
  int         rung_end [3]       = '{4, 8, 14};
  logic       mixed [17]         = '{1, 1, 0, 1,  0, 0, 1, 0,  1, 0, 1, 1, 0, 1,  0, 0, 0};
  int         checkpoints [6]    = '{4, 8, 14, 15, 16, 17};
  int         response [6]       = '{528, 520, 524, 524, 524, 523};
  logic [7:0] track_pgain [4]    = '{8'd2, 8'd2, 8'd3, 8'd3};
  int         decode_codes [26]  = '{0, 1, 126, 127, 128, 129, 255, 256, 257, 383, 384, 385,
                                     511, 512, 513, 639, 640, 767, 768, 769, 895, 896, 897,
                                     1000, 1022, 1023};

  bit ok;
  int below;
  int above;

  initial begin
    // reset release
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check("div_rst_n in reset", div_rst_n, 0);
    check("en in reset", en, 1);
    check("pgain in reset", pgain, 0);
    check("int_code follows the preset in reset", int_code, 512);
    rst_n = 1'b1;
    #3;
    check("div_rst_n before the next edge", div_rst_n, 0);
    @(posedge clk);
    #1;
    check("div_rst_n one edge after release", div_rst_n, 1);
    check("pgain during the start wait", pgain, 0);

    // preset held through the start wait
    cfg_int = 10'd600;
    #1;
    check("int_code follows the preset during the wait", int_code, 600);
    step(1'b1);
    check("pgain one cycle into the wait", pgain, 0);
    step(1'b1);
    check("pgain at the first rung", pgain, 200);
    check("gear at the first rung", gear, 0);
    check("int_code at the first rung", int_code, 600);

    // gear timing
    restart(10'd512);
    for (int cycle = 1; cycle <= 20; cycle++) begin
      int rung;
      step(cycle[0]);
      rung = cycle < rung_end[0] ? 0 : cycle < rung_end[1] ? 1 : cycle < rung_end[2] ? 2 : 3;
      check($sformatf("gear %0d cycles into the ladder", cycle), gear, rung);
      check($sformatf("pgain %0d cycles into the ladder", cycle), pgain, expected_pgain[rung]);
    end

    // integral response to a steady bb = 1
    restart(10'd512);
    run(1'b1, 4);
    check("int_code after the first rung", int_code, 544);
    run(1'b1, 4);
    check("int_code after the second rung", int_code, 560);
    run(1'b1, 6);
    check("int_code after the third rung", int_code, 572);
    step(1'b1);
    check("int_code after one tracking step", int_code, 572);
    step(1'b1);
    check("int_code after two tracking steps", int_code, 573);
    run(1'b1, 4);
    check("int_code after six tracking steps", int_code, 574);

    // integral response to a mixed pattern
    restart(10'd512);
    for (int cycle = 1; cycle <= 17; cycle++) begin
      step(mixed[cycle-1]);
      for (int k = 0; k < 6; k++)
        if (cycle == checkpoints[k])
          check($sformatf("int_code %0d cycles into the mixed pattern", cycle), int_code, response[k]);
    end

    // bb taken on the falling edge
    restart(10'd512);
    @(posedge clk);
    #0.3 bb = 1'b1;
    check("update uses the bb held before the rising edge", int_code, 504);
    #6.7 bb = 1'b0;
    @(posedge clk);
    #1;
    check("update uses bb at the falling edge", int_code, 512);

    // upper rail
    restart(10'd1020);
    ok = 1'b1;
    for (int cycle = 0; cycle < 30; cycle++) begin
      step(1'b1);
      ok &= int_code === 10'd1023 && int_t === 7'h7f && int_b === 7'h7f;
    end
    check("int_code holds at 1023 under bb = 1", ok, 1);
    run(1'b0, 3);
    check("int_code leaves the upper rail after three steps down", int_code, 1023);
    step(1'b0);
    check("int_code leaves the upper rail after four steps down", int_code, 1022);

    // lower rail
    restart(10'd3);
    ok = 1'b1;
    for (int cycle = 0; cycle < 30; cycle++) begin
      step(1'b0);
      ok &= int_code === 10'd0 && int_t === 7'h00 && int_b === 7'h00;
    end
    check("int_code holds at 0 under bb = 0", ok, 1);
    run(1'b1, 3);
    check("int_code leaves the lower rail after three steps up", int_code, 0);
    step(1'b1);
    check("int_code leaves the lower rail after four steps up", int_code, 1);

    // integral decode
    rst_n = 1'b0;
    foreach (decode_codes[k]) begin
      cfg_int = 10'(decode_codes[k]);
      #1;
      check($sformatf("int_t at code %0d", decode_codes[k]), int_t, thermometer(decode_codes[k] / 128));
      check($sformatf("int_b at code %0d", decode_codes[k]), int_b, decode_codes[k] % 128);
    end

    // tm decode
    ok = 1'b1;
    for (int code = 0; code < 256; code++) begin
      cfg_tm = 8'(code);
      #1;
      ok &= tm_c === 15'(thermometer(code / 16)) && tm_f === 15'(thermometer(code % 16));
    end
    check("tm_c and tm_f over every code", ok, 1);

    // integral decode while the loop runs
    restart(10'd390);
    ok = 1'b1;
    below = 0;
    above = 0;
    for (int cycle = 0; cycle < 30; cycle++) begin
      step(cycle >= 4 && cycle < 14);
      ok &= int_t === 7'(thermometer(int_code / 128)) && int_b === int_code[6:0];
      if (int_code < 384) below++;
      else above++;
    end
    check("int_t and int_b follow int_code across 384", ok, 1);
    check("int_code on both sides of 384", below > 0 && above > 0, 1);

    // tracking gain against M
    for (int value = 0; value < 4; value++) begin
      cfg_m = 2'(value);
      restart(10'd512);
      run(1'b1, 14);
      check($sformatf("tracking pgain at M = %0d", value + 5), pgain, track_pgain[value]);
    end
    cfg_m = 2'd3;

    // lock on alternating bb
    restart(10'd512);
    for (int cycle = 1; cycle <= 21; cycle++)
      step(cycle[0]);
    check("no lock after 7 tracking cycles", lock, 0);
    step(1'b0);
    check("lock after 8 tracking cycles", lock, 1);
    ok = 1'b1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      step(1'b1);
      ok &= lock === 1'b1;
    end
    check("lock holds until reset", ok, 1);
    restart(10'd512);
    check("reset clears lock", lock, 0);

    // lock on runs of three
    restart(10'd512);
    for (int cycle = 1; cycle <= 22; cycle++)
      step((cycle / 3) % 2 == 1);
    check("lock with runs of three", lock, 1);

    // no lock on runs of four
    restart(10'd512);
    ok = 1'b1;
    for (int cycle = 1; cycle <= 60; cycle++) begin
      step((cycle / 4) % 2 == 1);
      ok &= lock === 1'b0;
    end
    check("no lock with runs of four", ok, 1);

    // no lock on a one-sided pattern
    restart(10'd512);
    ok = 1'b1;
    for (int cycle = 1; cycle <= 60; cycle++) begin
      step(1'b1);
      ok &= lock === 1'b0;
    end
    check("no lock with bb held at 1", ok, 1);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
