module integral_code (
  input  logic [9:0] code,
  output logic [6:0] thermometer,
  output logic [6:0] binary
);

  tm_decoder #(.WIDTH(3)) upper (
    .code  (code[9:7]),
    .lines (thermometer)
  );

  assign binary = code[6:0];

endmodule
