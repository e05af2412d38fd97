// vlnggen passes ports to d_cosim in the order of the Verilator class, which
// groups them by C type, and its shim handles at most 32 bits a port. The
// inputs therefore share one vector and the outputs three vectors of 17 to 32
// bits, a width range that keeps the declared order. d_cosim lists each vector
// MSB first, so din[28] is the first input node and the output nodes run from
// dout_dac[29] down to dout_status[0].
//
// din           signal
// [0]           clk
// [1]           rst_n
// [2]           bb
// [3]           cfg_preset
// [11:4]        cfg_tm[7:0]
// [21:12]       cfg_int[9:0]
// [23:22]       cfg_m[1:0]
// [28:24]       cfg_tc[4:0]
//
// dout_dac      signal
// [14:0]        tm_f[14:0]
// [29:15]       tm_c[14:0]
//
// dout_loop     signal
// [6:0]         int_b[6:0]
// [13:7]        int_t[6:0]
// [21:14]       pgain[7:0]
//
// dout_status   signal
// [1:0]         m[1:0]
// [6:2]         tc[4:0]
// [7]           en
// [8]           div_rst_n
// [9]           lock
// [11:10]       gear[1:0]
// [21:12]       int_code[9:0]
module chetrim_cosim (
  input  logic [28:0] din,
  output logic [29:0] dout_dac,
  output logic [21:0] dout_loop,
  output logic [21:0] dout_status
);

  chetrim_logic core (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .bb         (din[2]),
    .cfg_preset (din[3]),
    .cfg_tm     (din[11:4]),
    .cfg_int    (din[21:12]),
    .cfg_m      (din[23:22]),
    .cfg_tc     (din[28:24]),
    .tm_c       (dout_dac[29:15]),
    .tm_f       (dout_dac[14:0]),
    .int_t      (dout_loop[13:7]),
    .int_b      (dout_loop[6:0]),
    .pgain      (dout_loop[21:14]),
    .m          (dout_status[1:0]),
    .tc         (dout_status[6:2]),
    .en         (dout_status[7]),
    .div_rst_n  (dout_status[8]),
    .lock       (dout_status[9]),
    .gear       (dout_status[11:10]),
    .int_code   (dout_status[21:12])
  );

endmodule
