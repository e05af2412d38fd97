module tm_decoder #(
  parameter int WIDTH = 4
) (
  input  logic [WIDTH-1:0]        code,
  output logic [(1<<WIDTH)-2:0]   lines
);

  always_comb
    for (int i = 0; i < (1 << WIDTH) - 1; i++)
      lines[i] = int'(code) > i;

endmodule
