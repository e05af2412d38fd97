module integral_code (
  input  logic [10:0] code,
  output logic [6:0]  thermometer,
  output logic [7:0]  binary
);

  tm_decoder #(.WIDTH(3)) upper (
    .code  (code[10:8]),
    .lines (thermometer)
  );

  assign binary = code[7:0];

endmodule
