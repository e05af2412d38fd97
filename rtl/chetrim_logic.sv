module chetrim_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic [10:0] count,
  input  logic        overflow,

  input  logic        strap_preset,
  input  logic        strap_track,
  input  logic [7:0]  strap_tm,
  input  logic [10:0] strap_int,
  input  logic [1:0]  strap_m,
  input  logic [4:0]  strap_tc,

  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  output logic [14:0] tm_c,
  output logic [14:0] tm_f,
  output logic [6:0]  int_t,
  output logic [7:0]  int_b,
  output logic [7:0]  pgain,
  output logic [1:0]  m,
  output logic [4:0]  tc,
  output logic        en,
  output logic        div_rst_n,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        lock,
  output logic        fail,
  output logic [1:0]  gear,
  output logic [3:0]  state,
  output logic [10:0] int_code
);

  logic        decision;
  logic        restart;
  logic        preset_mode;
  logic        track_mode;
  logic [7:0]  tm_preset;
  logic [10:0] int_preset;
  logic [15:0] bias_wait;
  logic [2:0]  coarse_log2;
  logic [2:0]  fine_log2;
  logic [2:0]  final_log2;
  logic [3:0]  settle;
  logic [3:0]  retries;
  logic [7:0]  margin;
  logic [7:0]  rung0_pgain;
  logic [7:0]  rung0_step;
  logic [3:0]  rung0_reversals;
  logic [7:0]  rung0_cap;
  logic [7:0]  rung1_pgain;
  logic [7:0]  rung1_step;
  logic [3:0]  rung1_reversals;
  logic [7:0]  rung1_cap;
  logic [7:0]  rung2_pgain;
  logic [7:0]  rung2_step;
  logic [3:0]  rung2_reversals;
  logic [7:0]  rung2_cap;
  logic [7:0]  track_pgain;
  logic [7:0]  track_step;

  logic        fresh;
  logic        loss;
  logic [7:0]  loss_count;
  logic [3:0]  retries_used;
  logic [7:0]  tm_found;
  logic [7:0]  tm_next;
  logic [10:0] code_next;

  // The CMOS copy of bb settles a few hundred ps after the rising reference
  // edge, about the clock insertion delay, so it is taken on the falling edge
  // and used at the next rising edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else        decision <= bb;

  chetrim_registers registers (
    .clk               (clk),
    .rst_n             (rst_n),
    .we                (reg_we),
    .addr              (reg_addr),
    .wdata             (reg_wdata),
    .rdata             (reg_rdata),
    .strap_preset      (strap_preset),
    .strap_track       (strap_track),
    .strap_tm          (strap_tm),
    .strap_int         (strap_int),
    .strap_m           (strap_m),
    .strap_tc          (strap_tc),
    .status_lock       (lock),
    .status_loss       (loss),
    .status_fail       (fail),
    .status_state      (state),
    .status_gear       (gear),
    .status_loss_count (loss_count),
    .status_retries    (retries_used),
    .status_tm         (tm_found),
    .status_code       (int_code),
    .restart           (restart),
    .preset_mode       (preset_mode),
    .track_mode        (track_mode),
    .tc                (tc),
    .m                 (m),
    .tm_preset         (tm_preset),
    .int_preset        (int_preset),
    .bias_wait         (bias_wait),
    .coarse_log2       (coarse_log2),
    .fine_log2         (fine_log2),
    .final_log2        (final_log2),
    .settle            (settle),
    .retries           (retries),
    .margin            (margin),
    .rung0_pgain       (rung0_pgain),
    .rung0_step        (rung0_step),
    .rung0_reversals   (rung0_reversals),
    .rung0_cap         (rung0_cap),
    .rung1_pgain       (rung1_pgain),
    .rung1_step        (rung1_step),
    .rung1_reversals   (rung1_reversals),
    .rung1_cap         (rung1_cap),
    .rung2_pgain       (rung2_pgain),
    .rung2_step        (rung2_step),
    .rung2_reversals   (rung2_reversals),
    .rung2_cap         (rung2_cap),
    .track_pgain       (track_pgain),
    .track_step        (track_step)
  );

  chetrim_sequencer sequencer (
    .clk             (clk),
    .rst_n           (rst_n),
    .decision        (decision),
    .count           (count),
    .overflow        (overflow),
    .restart         (restart),
    .preset_mode     (preset_mode),
    .track_mode      (track_mode),
    .m               (m),
    .tm_preset       (tm_preset),
    .int_preset      (int_preset),
    .bias_wait       (bias_wait),
    .coarse_log2     (coarse_log2),
    .fine_log2       (fine_log2),
    .final_log2      (final_log2),
    .settle          (settle),
    .retries         (retries),
    .margin          (margin),
    .rung0_pgain     (rung0_pgain),
    .rung0_step      (rung0_step),
    .rung0_reversals (rung0_reversals),
    .rung0_cap       (rung0_cap),
    .rung1_pgain     (rung1_pgain),
    .rung1_step      (rung1_step),
    .rung1_reversals (rung1_reversals),
    .rung1_cap       (rung1_cap),
    .rung2_pgain     (rung2_pgain),
    .rung2_step      (rung2_step),
    .rung2_reversals (rung2_reversals),
    .rung2_cap       (rung2_cap),
    .track_pgain     (track_pgain),
    .track_step      (track_step),
    .fresh           (fresh),
    .en              (en),
    .tm_next         (tm_next),
    .code            (int_code),
    .code_next       (code_next),
    .pgain           (pgain),
    .div_rst_n       (div_rst_n),
    .cnt_en          (cnt_en),
    .cnt_clr         (cnt_clr),
    .lock            (lock),
    .loss            (loss),
    .fail            (fail),
    .state           (state),
    .gear            (gear),
    .loss_count      (loss_count),
    .retries_used    (retries_used),
    .tm_found        (tm_found)
  );

  // DAC lines
  // The decodes are registered so that a thermometer line never glitches at
  // a carry. Until the first edge after reset the presets drive them.
  logic [14:0] tm_c_next;
  logic [14:0] tm_f_next;
  logic [6:0]  int_t_next;
  logic [7:0]  int_b_next;
  logic [14:0] tm_c_preset;
  logic [14:0] tm_f_preset;
  logic [6:0]  int_t_preset;
  logic [7:0]  int_b_preset;
  logic [14:0] tm_c_q;
  logic [14:0] tm_f_q;
  logic [6:0]  int_t_q;
  logic [7:0]  int_b_q;

  tm_decoder coarse_next (.code(tm_next[7:4]), .lines(tm_c_next));
  tm_decoder fine_next   (.code(tm_next[3:0]), .lines(tm_f_next));
  integral_code integral_next (.code(code_next), .thermometer(int_t_next), .binary(int_b_next));

  tm_decoder coarse_preset (.code(tm_preset[7:4]), .lines(tm_c_preset));
  tm_decoder fine_preset   (.code(tm_preset[3:0]), .lines(tm_f_preset));
  integral_code integral_preset (.code(int_preset), .thermometer(int_t_preset), .binary(int_b_preset));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tm_c_q  <= '0;
      tm_f_q  <= '0;
      int_t_q <= '0;
      int_b_q <= '0;
    end else begin
      tm_c_q  <= tm_c_next;
      tm_f_q  <= tm_f_next;
      int_t_q <= int_t_next;
      int_b_q <= int_b_next;
    end

  assign tm_c  = fresh ? tm_c_preset  : tm_c_q;
  assign tm_f  = fresh ? tm_f_preset  : tm_f_q;
  assign int_t = fresh ? int_t_preset : int_t_q;
  assign int_b = fresh ? int_b_preset : int_b_q;

endmodule
