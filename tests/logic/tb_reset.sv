module tb_reset;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int OUTPUT_BITS = 74;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b1;
  logic        bb         = 1'b0;
  logic        cfg_preset = 1'b1;
  logic [7:0]  cfg_tm     = 8'h5a;
  logic [9:0]  cfg_int    = 10'd300;
  logic [1:0]  cfg_m      = 2'd2;
  logic [4:0]  cfg_tc     = 5'd9;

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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  chetrim_logic dut (.*);

  assign outputs = {tm_c, tm_f, int_t, int_b, pgain, m, tc, en, div_rst_n, lock, gear, int_code};

  function automatic string bit_name(input int index);
    string names[12]  = '{"tm_c", "tm_f", "int_t", "int_b", "pgain", "m", "tc", "en",
                          "div_rst_n", "lock", "gear", "int_code"};
    int    widths[12] = '{15, 15, 7, 7, 8, 2, 5, 1, 1, 1, 2, 10};
    int    top        = OUTPUT_BITS;
    for (int k = 0; k < 12; k++) begin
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

  initial begin
    // assert reset before any clock edge
    #1 rst_n = 1'b0;
    #1 sample("in reset before the first clock edge");

    // clock in reset
    repeat (3) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      sample("in reset with the clock running");
    end

    // release and run through the ladder
    #1 rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      #4 clk = 1'b1;
      #1 bb = cycle[0];
      #5 clk = 1'b0;
      sample("after reset release");
    end

    $display("unknown outputs %0d", $countones(unknown));
    $finish(0);
  end

endmodule
