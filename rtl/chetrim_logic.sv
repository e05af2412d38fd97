module chetrim_logic #(
  parameter logic [7:0] START_CYCLES = 8'd2,
  parameter logic [7:0] RUNG0_CYCLES = 8'd3,
  parameter logic [7:0] RUNG1_CYCLES = 8'd12,
  parameter logic [7:0] RUNG2_CYCLES = 8'd7,
  parameter logic [7:0] RUNG0_PGAIN  = 8'd160,
  parameter logic [7:0] RUNG1_PGAIN  = 8'd32,
  parameter logic [7:0] RUNG2_PGAIN  = 8'd11,
  parameter logic [7:0] TRACK_BASE   = 8'd4,
  // integral steps in eighths of a code step; the first rung only pulls the
  // phase in, because its integral step would follow the start phase error
  parameter logic [7:0] RUNG0_STEP   = 8'd0,
  parameter logic [7:0] RUNG1_STEP   = 8'd12,
  parameter logic [7:0] RUNG2_STEP   = 8'd4,
  parameter logic [7:0] TRACK_STEP   = 8'd2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  // Every start is a preset start while there is no band search, so
  // cfg_preset is not read.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        cfg_preset,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [7:0]  cfg_tm,
  input  logic [9:0]  cfg_int,
  input  logic [1:0]  cfg_m,
  input  logic [4:0]  cfg_tc,
  output logic [14:0] tm_c,
  output logic [14:0] tm_f,
  output logic [6:0]  int_t,
  output logic [6:0]  int_b,
  output logic [7:0]  pgain,
  output logic [1:0]  m,
  output logic [4:0]  tc,
  output logic        en,
  output logic        div_rst_n,
  output logic        lock,
  output logic [1:0]  gear,
  output logic [9:0]  int_code
);

  logic decision;
  logic tracking;

  // reset release
  // The divider and the rest of the logic leave reset on the first rising edge
  // after rst_n rises, so every other flop sees a synchronous release.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) div_rst_n <= 1'b0;
    else        div_rst_n <= 1'b1;

  // static configuration
  assign en = 1'b1;
  assign m  = cfg_m;
  assign tc = cfg_tc;

  tm_decoder coarse (
    .code  (cfg_tm[7:4]),
    .lines (tm_c)
  );

  tm_decoder fine (
    .code  (cfg_tm[3:0]),
    .lines (tm_f)
  );

  // loop filter
  pi_filter filter (
    .clk          (clk),
    .rst_n        (div_rst_n),
    .bb           (bb),
    .preset       (cfg_int),
    .start_cycles (START_CYCLES),
    .rung_cycles  ({RUNG2_CYCLES, RUNG1_CYCLES, RUNG0_CYCLES}),
    .rung_pgain   ({RUNG2_PGAIN, RUNG1_PGAIN, RUNG0_PGAIN}),
    .rung_step    ({TRACK_STEP, RUNG2_STEP, RUNG1_STEP, RUNG0_STEP}),
    .track_base   (TRACK_BASE),
    .m            (cfg_m),
    .decision     (decision),
    .tracking     (tracking),
    .gear         (gear),
    .pgain        (pgain),
    .code         (int_code)
  );

  integral_code integral (
    .code        (int_code),
    .thermometer (int_t),
    .binary      (int_b)
  );

  // clear takes the loss-of-lock flag, which is not built yet, so it is tied
  // low and lock leaves only through reset.
  lock_detect detector (
    .clk      (clk),
    .rst_n    (div_rst_n),
    .enable   (tracking),
    .decision (decision),
    .clear    (1'b0),
    .lock     (lock)
  );

endmodule
