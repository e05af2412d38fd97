// vlnggen passes ports to d_cosim in the order of the Verilator class, which
// groups them by C type, and its shim handles at most 32 bits a port. Every
// vector is therefore 17 to 32 bits wide, a width range that keeps the
// declared order. d_cosim lists each vector MSB first, so the input nodes run
// from din_loop[23] down to din_preset[0] and the output nodes from
// dout_dac[29] down to dout_status[0].
//
// The straps load the reset values of the presets, the modes, M and TC, since
// the register port is tied off here. With strap_preset high the loop closes
// from the presets without the bias wait and the search, and with
// strap_track high as well it closes straight into tracking, without the
// gear ladder. strap_track alone has no effect.
//
// din_loop      signal
// [0]           clk
// [1]           rst_n
// [2]           bb
// [3]           ovf
// [14:4]        cnt[10:0]
// [15]          strap_preset
// [17:16]       strap_m[1:0]
// [22:18]       strap_tc[4:0]
// [23]          strap_track
//
// din_preset    signal
// [7:0]         strap_tm[7:0]
// [18:8]        strap_int[10:0]
//
// dout_dac      signal
// [14:0]        tm_f[14:0]
// [29:15]       tm_c[14:0]
//
// dout_loop     signal
// [7:0]         int_b[7:0]
// [14:8]        int_t[6:0]
// [22:15]       pgain[7:0]
//
// dout_status   signal
// [1:0]         m[1:0]
// [6:2]         tc[4:0]
// [7]           en
// [8]           div_rst_n
// [9]           cnt_en
// [10]          cnt_clr
// [11]          lock
// [12]          fail
// [14:13]       gear[1:0]
// [18:15]       state[3:0]
// [29:19]       int_code[10:0]
module chetrim_cosim (
  input  logic [23:0] din_loop,
  input  logic [18:0] din_preset,
  output logic [29:0] dout_dac,
  output logic [22:0] dout_loop,
  output logic [29:0] dout_status
);

  logic [31:0] unused_rdata;

  chetrim_logic core (
    .clk          (din_loop[0]),
    .rst_n        (din_loop[1]),
    .bb           (din_loop[2]),
    .overflow     (din_loop[3]),
    .count        (din_loop[14:4]),
    .strap_preset (din_loop[15]),
    .strap_m      (din_loop[17:16]),
    .strap_tc     (din_loop[22:18]),
    .strap_track  (din_loop[23]),
    .strap_tm     (din_preset[7:0]),
    .strap_int    (din_preset[18:8]),
    .reg_we       (1'b0),
    .reg_addr     (4'd0),
    .reg_wdata    (32'd0),
    .reg_rdata    (unused_rdata),
    .tm_f         (dout_dac[14:0]),
    .tm_c         (dout_dac[29:15]),
    .int_b        (dout_loop[7:0]),
    .int_t        (dout_loop[14:8]),
    .pgain        (dout_loop[22:15]),
    .m            (dout_status[1:0]),
    .tc           (dout_status[6:2]),
    .en           (dout_status[7]),
    .div_rst_n    (dout_status[8]),
    .cnt_en       (dout_status[9]),
    .cnt_clr      (dout_status[10]),
    .lock         (dout_status[11]),
    .fail         (dout_status[12]),
    .gear         (dout_status[14:13]),
    .state        (dout_status[18:15]),
    .int_code     (dout_status[29:19])
  );

endmodule
