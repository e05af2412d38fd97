module chetrim_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  output logic [31:0] rdata,

  // straps set the reset values of the presets
  input  logic        strap_preset,
  input  logic        strap_track,
  input  logic [7:0]  strap_tm,
  input  logic [10:0] strap_int,
  input  logic [1:0]  strap_m,
  input  logic [4:0]  strap_tc,

  input  logic        status_lock,
  input  logic        status_loss,
  input  logic        status_fail,
  input  logic [3:0]  status_state,
  input  logic [1:0]  status_gear,
  input  logic [7:0]  status_loss_count,
  input  logic [3:0]  status_retries,
  input  logic [7:0]  status_tm,
  input  logic [10:0] status_code,

  output logic        restart,
  output logic        preset_mode,
  output logic        track_mode,
  output logic [4:0]  tc,
  output logic [1:0]  m,
  output logic [7:0]  tm_preset,
  output logic [10:0] int_preset,
  output logic [15:0] bias_wait,
  output logic [2:0]  coarse_log2,
  output logic [2:0]  fine_log2,
  output logic [2:0]  final_log2,
  output logic [3:0]  settle,
  output logic [3:0]  retries,
  output logic [7:0]  margin,
  output logic [7:0]  rung0_pgain,
  output logic [7:0]  rung0_step,
  output logic [3:0]  rung0_reversals,
  output logic [7:0]  rung0_cap,
  output logic [7:0]  rung1_pgain,
  output logic [7:0]  rung1_step,
  output logic [3:0]  rung1_reversals,
  output logic [7:0]  rung1_cap,
  output logic [7:0]  rung2_pgain,
  output logic [7:0]  rung2_step,
  output logic [3:0]  rung2_reversals,
  output logic [7:0]  rung2_cap,
  output logic [7:0]  track_pgain,
  output logic [7:0]  track_step
);

  localparam logic [3:0] CONTROL    = 4'h0;
  localparam logic [3:0] TC         = 4'h1;
  localparam logic [3:0] M          = 4'h2;
  localparam logic [3:0] TM_PRESET  = 4'h3;
  localparam logic [3:0] INT_PRESET = 4'h4;
  localparam logic [3:0] BIAS_WAIT  = 4'h5;
  localparam logic [3:0] SEARCH     = 4'h6;
  localparam logic [3:0] RUNG0      = 4'h7;
  localparam logic [3:0] RUNG1      = 4'h8;
  localparam logic [3:0] RUNG2      = 4'h9;
  localparam logic [3:0] TRACK      = 4'hA;
  localparam logic [3:0] STATUS     = 4'hB;
  localparam logic [3:0] RESULT     = 4'hC;

  // A preset field reads its strap until it is first written, so the straps
  // act as reset values without an asynchronous load.
  logic        written_preset;
  logic        written_track;
  logic        written_tc;
  logic        written_m;
  logic        written_tm;
  logic        written_int;
  logic        stored_preset;
  logic        stored_track;
  logic [4:0]  stored_tc;
  logic [1:0]  stored_m;
  logic [7:0]  stored_tm;
  logic [10:0] stored_int;

  assign preset_mode = written_preset ? stored_preset : strap_preset;
  assign track_mode  = written_track  ? stored_track  : strap_track;
  assign tc          = written_tc     ? stored_tc     : strap_tc;
  assign m           = written_m      ? stored_m      : strap_m;
  assign tm_preset   = written_tm     ? stored_tm     : strap_tm;
  assign int_preset  = written_int    ? stored_int    : strap_int;

  logic unused_wdata_bits;
  assign unused_wdata_bits = ^wdata[23:20];

  // a control write restarts on a start or when it changes the track mode
  assign restart = we && ((addr == CONTROL && (wdata[0] || wdata[2] != track_mode)) || addr == TC
                          || addr == M || addr == TM_PRESET || addr == INT_PRESET);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      written_preset  <= 1'b0;
      written_track   <= 1'b0;
      written_tc      <= 1'b0;
      written_m       <= 1'b0;
      written_tm      <= 1'b0;
      written_int     <= 1'b0;
      stored_preset   <= 1'b0;
      stored_track    <= 1'b0;
      stored_tc       <= '0;
      stored_m        <= '0;
      stored_tm       <= '0;
      stored_int      <= '0;
      bias_wait       <= 16'd100;
      coarse_log2     <= 3'd4;
      fine_log2       <= 3'd6;
      final_log2      <= 3'd7;
      settle          <= 4'd2;
      retries         <= 4'd2;
      margin          <= 8'd32;
      rung0_pgain     <= 8'd160;
      rung0_step      <= 8'd0;
      rung0_reversals <= 4'd1;
      rung0_cap       <= 8'd24;
      rung1_pgain     <= 8'd24;
      rung1_step      <= 8'd24;
      rung1_reversals <= 4'd6;
      rung1_cap       <= 8'd16;
      rung2_pgain     <= 8'd8;
      rung2_step      <= 8'd8;
      rung2_reversals <= 4'd2;
      rung2_cap       <= 8'd12;
      track_pgain     <= 8'd4;
      track_step      <= 8'd4;
    end else if (we) begin
      case (addr)
        CONTROL: begin
          written_preset <= 1'b1;
          written_track  <= 1'b1;
          stored_preset  <= wdata[1];
          stored_track   <= wdata[2];
        end
        TC: begin
          written_tc <= 1'b1;
          stored_tc  <= wdata[4:0];
        end
        M: begin
          written_m <= 1'b1;
          stored_m  <= wdata[1:0];
        end
        TM_PRESET: begin
          written_tm <= 1'b1;
          stored_tm  <= wdata[7:0];
        end
        INT_PRESET: begin
          written_int <= 1'b1;
          stored_int  <= wdata[10:0];
        end
        BIAS_WAIT: bias_wait <= wdata[15:0];
        SEARCH: begin
          coarse_log2 <= wdata[2:0];
          fine_log2   <= wdata[6:4];
          final_log2  <= wdata[10:8];
          settle      <= wdata[15:12];
          retries     <= wdata[19:16];
          margin      <= wdata[31:24];
        end
        RUNG0: begin
          rung0_pgain     <= wdata[7:0];
          rung0_step      <= wdata[15:8];
          rung0_reversals <= wdata[19:16];
          rung0_cap       <= wdata[31:24];
        end
        RUNG1: begin
          rung1_pgain     <= wdata[7:0];
          rung1_step      <= wdata[15:8];
          rung1_reversals <= wdata[19:16];
          rung1_cap       <= wdata[31:24];
        end
        RUNG2: begin
          rung2_pgain     <= wdata[7:0];
          rung2_step      <= wdata[15:8];
          rung2_reversals <= wdata[19:16];
          rung2_cap       <= wdata[31:24];
        end
        TRACK: begin
          track_pgain <= wdata[7:0];
          track_step  <= wdata[15:8];
        end
        default: ;
      endcase
    end

  always_comb
    case (addr)
      CONTROL:    rdata = {29'd0, track_mode, preset_mode, 1'b0};
      TC:         rdata = {27'd0, tc};
      M:          rdata = {30'd0, m};
      TM_PRESET:  rdata = {24'd0, tm_preset};
      INT_PRESET: rdata = {21'd0, int_preset};
      BIAS_WAIT:  rdata = {16'd0, bias_wait};
      SEARCH:     rdata = {margin, 4'd0, retries, settle, 1'b0, final_log2, 1'b0, fine_log2, 1'b0, coarse_log2};
      RUNG0:      rdata = {rung0_cap, 4'd0, rung0_reversals, rung0_step, rung0_pgain};
      RUNG1:      rdata = {rung1_cap, 4'd0, rung1_reversals, rung1_step, rung1_pgain};
      RUNG2:      rdata = {rung2_cap, 4'd0, rung2_reversals, rung2_step, rung2_pgain};
      TRACK:      rdata = {16'd0, track_step, track_pgain};
      STATUS:     rdata = {4'd0, status_retries, status_loss_count, 7'd0, status_gear, status_state,
                           status_fail, status_loss, status_lock};
      RESULT:     rdata = {13'd0, status_code, status_tm};
      default:    rdata = '0;
    endcase

endmodule
