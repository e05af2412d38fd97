module tb_reset;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int OUTPUT_BITS = 115;
  localparam int GROUPS      = 17;

  logic        clk          = 1'b0;
  logic        rst_n        = 1'b1;
  logic        bb           = 1'b0;
  logic [10:0] count        = 11'd0;
  logic        overflow     = 1'b0;
  logic        strap_preset = 1'b1;
  logic        strap_track  = 1'b0;
  logic [7:0]  strap_tm     = 8'h5a;
  logic [10:0] strap_int    = 11'd700;
  logic [1:0]  strap_m      = 2'd2;
  logic [4:0]  strap_tc     = 5'd9;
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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  chetrim_logic dut (.*);

  assign outputs = {reg_rdata, tm_c, tm_f, int_t, int_b, pgain, m, tc, en, div_rst_n, cnt_en, cnt_clr,
                    lock, fail, gear, state, int_code};

  function automatic string bit_name(input int index);
    string names[GROUPS]  = '{"reg_rdata", "tm_c", "tm_f", "int_t", "int_b", "pgain", "m", "tc", "en",
                              "div_rst_n", "cnt_en", "cnt_clr", "lock", "fail", "gear", "state", "int_code"};
    int    widths[GROUPS] = '{32, 15, 15, 7, 8, 8, 2, 5, 1, 1, 1, 1, 1, 1, 2, 4, 11};
    int    top            = OUTPUT_BITS;
    for (int k = 0; k < GROUPS; k++) begin
      if (index >= top - widths[k])
        return $sformatf("%s[%0d]", names[k], index - (top - widths[k]));
      top -= widths[k];
    end
    return "?";
  endfunction

  task automatic sample(input string phase);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output %s %s", bit_name(i), phase);
      end
  endtask

  // every register address read back
  task automatic sample_registers(input string phase);
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1 sample(phase);
    end
  endtask

  // One reference cycle with bb toggling and the count moving, as in a search
  // or in tracking.
  task automatic cycle(input int n);
    #4 clk = 1'b1;
    #1 bb = n[0] ^ n[3];
    count    = 11'(n * 37);
    overflow = n % 29 == 0;
    reg_addr = 4'(n);
    #5 clk = 1'b0;
    sample("after reset release");
  endtask

  initial begin
    // assert reset before any clock edge
    #1 rst_n = 1'b0;
    #1 sample_registers("in reset before the first clock edge");

    // clock in reset
    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      sample("in reset with the clock running");
    end

    // preset mode through the ladder into tracking
    #1 rst_n = 1'b1;
    for (int n = 0; n < 120; n++)
      cycle(n);

    // preset and track mode straight into tracking
    rst_n = 1'b0;
    strap_track = 1'b1;
    #1 sample_registers("in reset in track mode");
    rst_n = 1'b1;
    for (int n = 0; n < 120; n++)
      cycle(n);

    // search mode, with the track strap alone, through the bias wait into the band search
    rst_n = 1'b0;
    strap_preset = 1'b0;
    #1 sample_registers("in reset in search mode");
    rst_n = 1'b1;
    for (int n = 0; n < 300; n++)
      cycle(n);

    // a register write restarts the sequence
    reg_we    = 1'b1;
    reg_addr  = 4'h2;
    reg_wdata = 32'd3;
    #4 clk = 1'b1;
    #1 reg_we = 1'b0;
    #5 clk = 1'b0;
    sample_registers("after a write to M");

    // a control write that changes the track mode restarts the sequence
    reg_we    = 1'b1;
    reg_addr  = 4'h0;
    reg_wdata = 32'd6;
    #4 clk = 1'b1;
    #1 reg_we = 1'b0;
    #5 clk = 1'b0;
    sample_registers("after a write to the track mode");
    for (int n = 0; n < 20; n++)
      cycle(n);

    $display("unknown outputs %0d", $countones(unknown));
    $finish(0);
  end

endmodule
