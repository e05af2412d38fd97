module chetrim_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,
  input  logic [10:0] count,
  input  logic        overflow,
  input  logic        restart,

  input  logic        preset_mode,
  input  logic        track_mode,
  input  logic [1:0]  m,
  input  logic [7:0]  tm_preset,
  input  logic [10:0] int_preset,
  input  logic [15:0] bias_wait,
  input  logic [2:0]  coarse_log2,
  input  logic [2:0]  fine_log2,
  input  logic [2:0]  final_log2,
  input  logic [3:0]  settle,
  input  logic [3:0]  retries,
  input  logic [7:0]  margin,
  input  logic [7:0]  rung0_pgain,
  input  logic [7:0]  rung0_step,
  input  logic [3:0]  rung0_reversals,
  input  logic [7:0]  rung0_cap,
  input  logic [7:0]  rung1_pgain,
  input  logic [7:0]  rung1_step,
  input  logic [3:0]  rung1_reversals,
  input  logic [7:0]  rung1_cap,
  input  logic [7:0]  rung2_pgain,
  input  logic [7:0]  rung2_step,
  input  logic [3:0]  rung2_reversals,
  input  logic [7:0]  rung2_cap,
  input  logic [7:0]  track_pgain,
  input  logic [7:0]  track_step,

  output logic        fresh,
  output logic        en,
  output logic [7:0]  tm_next,
  output logic [10:0] code,
  output logic [10:0] code_next,
  output logic [7:0]  pgain,
  output logic        div_rst_n,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        lock,
  output logic        loss,
  output logic        fail,
  output logic [3:0]  state,
  output logic [1:0]  gear,
  output logic [7:0]  loss_count,
  output logic [3:0]  retries_used,
  output logic [7:0]  tm_found
);

  localparam logic [3:0] START   = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] FINAL   = 4'd3;
  localparam logic [3:0] COMPUTE = 4'd4;
  localparam logic [3:0] CLOSE   = 4'd5;
  localparam logic [3:0] LADDER  = 4'd6;
  localparam logic [3:0] TRACK   = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] COUNT  = 2'd1;
  localparam logic [1:0] HOLD   = 2'd2;

  localparam logic [13:0] ACC_MAX      = 14'h3fff;
  localparam logic [13:0] ACC_MID      = 14'h2004;
  localparam logic [13:0] RAIL_LOW     = 14'h0008;
  localparam logic [13:0] RAIL_HIGH    = 14'h3ff8;
  localparam logic [5:0]  RUN_MAX      = 6'd63;
  localparam int          LOCK_RUN     = 3;
  localparam logic [3:0]  LOCK_WINDOW  = 4'd8;
  localparam int          LOSS_RUN     = 32;
  localparam logic [4:0]  DIVIDE_STEPS = 5'd25;

  // state
  logic [13:0] acc;
  logic [15:0] timer;
  logic [1:0]  phase;
  logic [2:0]  bit_index;
  logic [10:0] first_count;
  logic        first_overflow;
  logic [10:0] slope;
  logic        slope_ok;
  logic        final_overflow;
  logic        error_negative;
  logic [10:0] remainder;
  logic [24:0] dividend;
  logic [24:0] quotient;
  logic [1:0]  gear_index;
  logic        blank;
  logic [7:0]  rung_cycles;
  logic [3:0]  rung_reversals;
  logic        previous;
  logic        have_previous;
  logic [5:0]  run_length;
  logic [3:0]  quiet;
  logic [15:0] closing;
  logic [1:0]  check_phase;
  logic [6:0]  check_timer;
  logic        armed;
  logic        shift_ok_q;
  logic [7:0]  tm_result;
  logic [12:0] offset;
  logic        range_ok;
  logic        acquire_q;
  logic        give_up_q;
  logic        direct;
  logic        en_q;
  logic [7:0]  tm_q;

  // next state
  logic [3:0]  state_n;
  logic        en_n;
  logic [7:0]  tm_n;
  logic [13:0] acc_n;
  logic [15:0] timer_n;
  logic [1:0]  phase_n;
  logic [2:0]  bit_n;
  logic [10:0] first_count_n;
  logic        first_overflow_n;
  logic [10:0] slope_n;
  logic        slope_ok_n;
  logic        final_overflow_n;
  logic        error_negative_n;
  logic [10:0] remainder_n;
  logic [24:0] dividend_n;
  logic [24:0] quotient_n;
  logic [1:0]  gear_n;
  logic        blank_n;
  logic [7:0]  rung_cycles_n;
  logic [3:0]  rung_reversals_n;
  logic        previous_n;
  logic        have_previous_n;
  logic [5:0]  run_length_n;
  logic [3:0]  quiet_n;
  logic [15:0] closing_n;
  logic [1:0]  check_phase_n;
  logic [6:0]  check_timer_n;
  logic        lock_n;
  logic        armed_n;
  logic        fail_n;
  logic        loss_n;
  logic [7:0]  loss_count_n;
  logic [3:0]  retries_used_n;
  logic [7:0]  tm_found_n;
  logic [7:0]  pgain_n;
  logic        div_rst_n_n;
  logic        cnt_en_n;
  logic        cnt_clr_n;
  logic [1:0]  gear_out_n;
  logic        shift_ok_n;
  logic [7:0]  tm_result_n;
  logic [12:0] offset_n;
  logic        range_ok_n;
  logic        acquire_n;
  logic        give_up_n;
  logic        direct_n;
  logic        acquire;
  logic        give_up;

  // helpers
  logic [3:0]  ratio;
  logic [3:0]  settle_cycles;
  logic [2:0]  window_log2;
  logic [10:0] window_target;
  logic        too_fast;
  logic [11:0] slope_raw;
  logic [12:0] error_value;
  logic [10:0] error_magnitude;
  logic [3:0]  shift;
  logic        shift_ok;
  logic [11:0] remainder_shifted;
  logic [25:0] correction;
  logic [26:0] total;
  logic [26:0] tm_rounded;
  logic [7:0]  tm_clamped;
  logic [26:0] preset_remainder;
  logic        preset_ok;
  logic [12:0] offset_value;
  logic [29:0] third_product;
  logic [10:0] preset_code;
  logic [10:0] check_target;
  logic [11:0] check_difference;
  logic        check_bad;
  logic [7:0]  rung_step;
  logic [7:0]  step;
  logic [3:0]  rung_reversal_limit;
  logic [7:0]  rung_cap;
  logic        reversal;
  logic [14:0] acc_raised;
  logic [10:0] timeout;
  logic        tracking;
  logic        direct_start;
  logic [7:0]  pgain_q;

  function automatic logic [7:0] gear_pgain(input logic [1:0] index, input logic [7:0] p0,
                                            input logic [7:0] p1, input logic [7:0] p2,
                                            input logic [7:0] tracked);
    case (index)
      2'd0:    return p0;
      2'd1:    return p1;
      2'd2:    return p2;
      default: return tracked;
    endcase
  endfunction

  // tracking pgain rounded half up from its value at M = 8
  logic [11:0] track_scaled;
  logic [7:0]  track_pgain_m;
  assign track_scaled  = 12'(track_pgain) * (12'd5 + 12'(m)) + 12'd4;
  assign track_pgain_m = track_scaled[10:3];

  logic unused_track_bits;
  assign unused_track_bits = ^{track_scaled[11], track_scaled[2:0]};

  assign settle_cycles = (settle == 4'd0) ? 4'd1 : settle;
  assign timeout = 11'(rung0_cap) + 11'(rung1_cap) + 11'(rung2_cap) + 11'(LOCK_WINDOW) + 11'(margin);

  // search arithmetic
  assign ratio         = 4'd5 + 4'(m);
  assign window_log2   = (state == FINAL) ? final_log2 : (bit_index >= 3'd3) ? coarse_log2 : fine_log2;
  assign window_target = 11'(12'(ratio) << window_log2);
  assign too_fast      = overflow || count > window_target;
  assign slope_raw     = tm_q[7] ? {1'b0, count} - {1'b0, first_count} : {1'b0, first_count} - {1'b0, count};

  assign error_value     = 13'(12'(ratio) << final_log2) - {2'b0, count};
  assign error_magnitude = error_value[12] ? 11'(-error_value) : error_value[10:0];
  assign shift_ok        = final_log2 >= coarse_log2;
  assign shift           = 4'd13 - 4'(final_log2 - coarse_log2);

  assign remainder_shifted = {remainder, dividend[24]};
  assign correction        = error_negative ? -{1'b0, quotient} : {1'b0, quotient};
  assign total             = 27'({tm_q, 7'd0}) + {correction[25], correction};
  assign tm_rounded        = $signed(total + 27'd64) >>> 7;
  assign tm_clamped        = $signed(tm_rounded) < 0 ? 8'd0 : $signed(tm_rounded) > 255 ? 8'd255 : tm_rounded[7:0];
  assign preset_remainder  = total - 27'({tm_clamped, 7'd0});
  assign preset_ok         = shift_ok_q && $signed(preset_remainder) >= -27'sd3073
                             && $signed(preset_remainder) <= 27'sd3070;
  assign offset_value      = preset_remainder[12:0];
  assign third_product     = $signed(30'($signed(offset))) * 30'sd21846 + 30'sd32768;
  assign preset_code       = 11'd1024 + 11'($signed(third_product) >>> 16);

  // frequency check
  assign check_target     = 11'(12'(ratio) << 6);
  assign check_difference = {1'b0, count} - {1'b0, check_target};
  assign check_bad        = overflow || ($signed(check_difference) > 12'sd2)
                            || ($signed(check_difference) < -12'sd2);

  // rung in force
  always_comb
    case (gear_index)
      2'd0: begin
        rung_step = rung0_step; rung_reversal_limit = rung0_reversals; rung_cap = rung0_cap;
      end
      2'd1: begin
        rung_step = rung1_step; rung_reversal_limit = rung1_reversals; rung_cap = rung1_cap;
      end
      default: begin
        rung_step = rung2_step; rung_reversal_limit = rung2_reversals; rung_cap = rung2_cap;
      end
    endcase

  // selects stay outside the always_comb for Icarus
  logic [10:0] slope_low;
  logic        slope_negative;
  logic        error_sign;
  logic [23:0] quotient_low;
  logic [10:0] remainder_low;
  logic [13:0] acc_up;
  logic [13:0] acc_down;
  assign slope_low      = slope_raw[10:0];
  assign slope_negative = slope_raw[11];
  assign error_sign     = error_value[12];
  assign quotient_low   = quotient[23:0];
  assign remainder_low  = remainder_shifted[10:0];
  assign acc_raised     = {1'b0, acc} + 15'(step);
  assign acc_up         = acc_raised[14] ? ACC_MAX : acc_raised[13:0];
  assign acc_down       = (acc < 14'(step)) ? 14'd0 : acc - 14'(step);

  assign tracking     = state == TRACK;
  assign direct_start = preset_mode && track_mode;
  assign step         = tracking ? track_step : rung_step;
  assign reversal     = have_previous && decision != previous;

  always_comb begin
    state_n          = state;
    en_n             = en_q;
    tm_n             = tm_q;
    acc_n            = acc;
    timer_n          = timer;
    phase_n          = phase;
    bit_n            = bit_index;
    first_count_n    = first_count;
    first_overflow_n = first_overflow;
    slope_n          = slope;
    slope_ok_n       = slope_ok;
    final_overflow_n = final_overflow;
    error_negative_n = error_negative;
    remainder_n      = remainder;
    dividend_n       = dividend;
    quotient_n       = quotient;
    gear_n           = gear_index;
    blank_n          = blank;
    rung_cycles_n    = rung_cycles;
    rung_reversals_n = rung_reversals;
    previous_n       = previous;
    have_previous_n  = have_previous;
    run_length_n     = run_length;
    quiet_n          = quiet;
    closing_n        = closing;
    check_phase_n    = check_phase;
    check_timer_n    = check_timer;
    lock_n           = lock;
    armed_n          = armed;
    fail_n           = fail;
    loss_n           = loss;
    loss_count_n     = loss_count;
    retries_used_n   = retries_used;
    tm_found_n       = tm_found;
    shift_ok_n       = shift_ok_q;
    tm_result_n      = tm_result;
    offset_n         = offset;
    range_ok_n       = range_ok;
    acquire_n        = acquire_q;
    give_up_n        = give_up_q;
    direct_n         = direct;
    acquire          = 1'b0;
    give_up          = 1'b0;

    case (state)
      START: begin
        en_n  = 1'b1;
        tm_n  = tm_preset;
        acc_n = {int_preset, 3'b100};
        timer_n = '0;
        state_n = preset_mode ? CLOSE : BIAS;
        direct_n = direct_start;
      end

      BIAS: begin
        timer_n = timer + 16'd1;
        if (timer_n >= bias_wait)
          acquire = 1'b1;
      end

      SEARCH, FINAL: begin
        case (phase)
          SETTLE: begin
            timer_n = timer + 16'd1;
            if (timer_n >= 16'(settle_cycles)) begin
              phase_n = COUNT;
              timer_n = '0;
            end
          end
          COUNT: begin
            timer_n = timer + 16'd1;
            if (timer_n >= (16'd1 << window_log2)) begin
              phase_n = HOLD;
              timer_n = '0;
            end
          end
          default:
            if (state == SEARCH) begin
              if (bit_index == 3'd7) begin
                first_count_n    = count;
                first_overflow_n = overflow;
              end else if (bit_index == 3'd6) begin
                slope_n    = slope_low;
                slope_ok_n = !(overflow || first_overflow) && !slope_negative && slope_low != 11'd0;
              end
              if (too_fast)
                tm_n = tm_q & ~(8'd1 << bit_index);
              if (bit_index != 3'd0) begin
                bit_n   = bit_index - 3'd1;
                tm_n    = tm_n | (8'd1 << bit_n);
              end else
                state_n = FINAL;
              phase_n = SETTLE;
              timer_n = '0;
            end else begin
              final_overflow_n = overflow;
              shift_ok_n       = shift_ok;
              error_negative_n = error_sign;
              remainder_n      = '0;
              quotient_n       = '0;
              dividend_n       = (25'(error_magnitude) << shift) + 25'(slope >> 1);
              state_n          = COMPUTE;
              timer_n          = '0;
            end
        endcase
      end

          // restoring division, one quotient bit a cycle, then the preset over two
      // more cycles to keep the rounding and the division by three apart
      COMPUTE: begin
        if (timer < 16'(DIVIDE_STEPS)) begin
          timer_n    = timer + 16'd1;
          dividend_n = dividend << 1;
          if (remainder_shifted >= {1'b0, slope}) begin
            remainder_n = 11'(remainder_shifted - {1'b0, slope});
            quotient_n  = {quotient_low, 1'b1};
          end else begin
            remainder_n = remainder_low;
            quotient_n  = {quotient_low, 1'b0};
          end
        end else if (timer == 16'(DIVIDE_STEPS)) begin
          timer_n     = timer + 16'd1;
          tm_result_n = tm_clamped;
          offset_n    = offset_value;
          range_ok_n  = preset_ok;
        end else if (final_overflow || !slope_ok || !range_ok) begin
          give_up = 1'b1;
        end else begin
          tm_found_n = tm_result;
          tm_n       = tm_result;
          acc_n      = {preset_code, 3'b100};
          state_n    = CLOSE;
          timer_n    = '0;
        end
      end

      // The first closing after a start in track mode skips the ladder and
      // arms the loss rules at once. A later closing takes the ladder.
      CLOSE: begin
        timer_n = timer + 16'd1;
        if (timer_n >= 16'(settle_cycles)) begin
          state_n          = direct ? TRACK : LADDER;
          gear_n           = direct ? 2'd3 : 2'd0;
          blank_n          = 1'b1;
          rung_cycles_n    = '0;
          rung_reversals_n = '0;
          closing_n        = '0;
          check_phase_n    = SETTLE;
          check_timer_n    = '0;
          armed_n          = direct;
        end
      end

      // A loss or a timeout acts at the next edge, which keeps the restart's
      // wide fan-out off the half-cycle path from the falling-edge decision.
      LADDER, TRACK: begin
        if (acquire_q)
          acquire = 1'b1;
        else if (give_up_q)
          give_up = 1'b1;
        else begin
          if (closing != 16'hffff)
            closing_n = closing + 16'd1;

          if (tracking)
            case (check_phase)
              SETTLE: begin
                check_phase_n = COUNT;
                check_timer_n = '0;
              end
              COUNT: begin
                check_timer_n = check_timer + 7'd1;
                if (check_timer_n >= 7'd64) begin
                  check_phase_n = HOLD;
                  check_timer_n = '0;
                end
              end
              default: check_phase_n = SETTLE;
            endcase

          if (blank)
            blank_n = 1'b0;
          else begin
            if (have_previous && decision == previous)
              run_length_n = (run_length == RUN_MAX) ? RUN_MAX : run_length + 6'd1;
            else
              run_length_n = 6'd1;
            previous_n      = decision;
            have_previous_n = 1'b1;

            acc_n = decision ? acc_up : acc_down;

            if (!tracking) begin
              rung_cycles_n    = rung_cycles + 8'd1;
              rung_reversals_n = rung_reversals + 4'(reversal);
              if (rung_reversals_n >= rung_reversal_limit || rung_cycles_n >= rung_cap) begin
                gear_n           = gear_index + 2'd1;
                rung_cycles_n    = '0;
                rung_reversals_n = '0;
                if (gear_n == 2'd3) begin
                  state_n       = TRACK;
                  check_phase_n = SETTLE;
                  check_timer_n = '0;
                end
              end
            end else begin
              if (run_length_n <= 6'(LOCK_RUN))
                quiet_n = (quiet == LOCK_WINDOW) ? LOCK_WINDOW : quiet + 4'd1;
              else
                quiet_n = '0;
              if (quiet_n == LOCK_WINDOW && !lock) begin
                lock_n         = 1'b1;
                armed_n        = 1'b1;
                retries_used_n = '0;
              end
            end
          end

          // The timeout runs until the first lock, also when the loss rules
          // were armed at the closing.
          if (armed_n && tracking
              && (acc_n < RAIL_LOW || acc_n >= RAIL_HIGH
                  || run_length_n >= 6'(LOSS_RUN) || (check_phase == HOLD && check_bad))) begin
            loss_n       = 1'b1;
            loss_count_n = (loss_count == 8'hff) ? 8'hff : loss_count + 8'd1;
            lock_n       = 1'b0;
            armed_n      = 1'b0;
            acquire_n    = 1'b1;
          end else if (!lock_n && closing_n >= 16'(timeout)) begin
            retries_used_n = (retries_used == 4'hf) ? 4'hf : retries_used + 4'd1;
            if (retries_used_n > retries)
              give_up_n = 1'b1;
            else
              acquire_n = 1'b1;
          end
        end
      end

      default: ;
    endcase

    if (acquire || give_up || restart) begin
      timer_n          = '0;
      phase_n          = SETTLE;
      bit_n            = 3'd7;
      first_count_n    = '0;
      first_overflow_n = 1'b0;
      slope_n          = '0;
      slope_ok_n       = 1'b0;
      shift_ok_n       = 1'b0;
      tm_result_n      = '0;
      offset_n         = '0;
      range_ok_n       = 1'b0;
      acquire_n        = 1'b0;
      give_up_n        = 1'b0;
      direct_n         = 1'b0;
      final_overflow_n = 1'b0;
      error_negative_n = 1'b0;
      remainder_n      = '0;
      dividend_n       = '0;
      quotient_n       = '0;
      gear_n           = 2'd0;
      blank_n          = 1'b0;
      rung_cycles_n    = '0;
      rung_reversals_n = '0;
      previous_n       = 1'b0;
      have_previous_n  = 1'b0;
      run_length_n     = '0;
      quiet_n          = '0;
      closing_n        = '0;
      check_phase_n    = SETTLE;
      check_timer_n    = '0;
      lock_n           = 1'b0;
      armed_n          = 1'b0;
    end

    if (acquire) begin
      state_n = preset_mode ? CLOSE : SEARCH;
      tm_n    = preset_mode ? tm_preset : 8'h80;
      acc_n   = preset_mode ? {int_preset, 3'b100} : ACC_MID;
    end

    if (give_up) begin
      state_n = FAIL;
      fail_n  = 1'b1;
      acc_n   = ACC_MID;
    end

    if (restart) begin
      state_n        = START;
      fail_n         = 1'b0;
      loss_n         = 1'b0;
      loss_count_n   = '0;
      retries_used_n = '0;
      tm_found_n     = '0;
    end

    // registered outputs of the next state
    // A closing straight into tracking holds the tracking pgain from the
    // start, so that no proportional line switches when tracking begins.
    case (state_n)
      START:   pgain_n = direct_start ? track_pgain_m : '0;
      CLOSE:   pgain_n = direct_n ? track_pgain_m : '0;
      LADDER:  pgain_n = gear_pgain(gear_n, rung0_pgain, rung1_pgain, rung2_pgain, track_pgain_m);
      TRACK:   pgain_n = track_pgain_m;
      default: pgain_n = '0;
    endcase
    div_rst_n_n = state_n == LADDER || state_n == TRACK;
    gear_out_n  = (state_n == TRACK) ? 2'd3 : (state_n == LADDER) ? gear_n : 2'd0;
    if (state_n == TRACK) begin
      cnt_en_n  = check_phase_n == COUNT;
      cnt_clr_n = check_phase_n == SETTLE;
    end else if (state_n == SEARCH || state_n == FINAL) begin
      cnt_en_n  = phase_n == COUNT;
      cnt_clr_n = phase_n == SETTLE;
    end else begin
      cnt_en_n  = 1'b0;
      cnt_clr_n = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fresh          <= 1'b1;
      state          <= START;
      en_q           <= 1'b0;
      tm_q           <= '0;
      acc            <= ACC_MID;
      timer          <= '0;
      phase          <= SETTLE;
      bit_index      <= 3'd7;
      first_count    <= '0;
      first_overflow <= 1'b0;
      slope          <= '0;
      slope_ok       <= 1'b0;
      shift_ok_q     <= 1'b0;
      tm_result      <= '0;
      offset         <= '0;
      range_ok       <= 1'b0;
      acquire_q      <= 1'b0;
      give_up_q      <= 1'b0;
      direct         <= 1'b0;
      final_overflow <= 1'b0;
      error_negative <= 1'b0;
      remainder      <= '0;
      dividend       <= '0;
      quotient       <= '0;
      gear_index     <= 2'd0;
      blank          <= 1'b0;
      rung_cycles    <= '0;
      rung_reversals <= '0;
      previous       <= 1'b0;
      have_previous  <= 1'b0;
      run_length     <= '0;
      quiet          <= '0;
      closing        <= '0;
      check_phase    <= SETTLE;
      check_timer    <= '0;
      lock           <= 1'b0;
      armed          <= 1'b0;
      fail           <= 1'b0;
      loss           <= 1'b0;
      loss_count     <= '0;
      retries_used   <= '0;
      tm_found       <= '0;
      pgain_q        <= '0;
      div_rst_n      <= 1'b0;
      cnt_en         <= 1'b0;
      cnt_clr        <= 1'b0;
      gear           <= 2'd0;
    end else begin
      fresh          <= 1'b0;
      state          <= state_n;
      en_q           <= en_n;
      tm_q           <= tm_n;
      acc            <= acc_n;
      timer          <= timer_n;
      phase          <= phase_n;
      bit_index      <= bit_n;
      first_count    <= first_count_n;
      first_overflow <= first_overflow_n;
      slope          <= slope_n;
      slope_ok       <= slope_ok_n;
      shift_ok_q     <= shift_ok_n;
      tm_result      <= tm_result_n;
      offset         <= offset_n;
      range_ok       <= range_ok_n;
      acquire_q      <= acquire_n;
      give_up_q      <= give_up_n;
      direct         <= direct_n;
      final_overflow <= final_overflow_n;
      error_negative <= error_negative_n;
      remainder      <= remainder_n;
      dividend       <= dividend_n;
      quotient       <= quotient_n;
      gear_index     <= gear_n;
      blank          <= blank_n;
      rung_cycles    <= rung_cycles_n;
      rung_reversals <= rung_reversals_n;
      previous       <= previous_n;
      have_previous  <= have_previous_n;
      run_length     <= run_length_n;
      quiet          <= quiet_n;
      closing        <= closing_n;
      check_phase    <= check_phase_n;
      check_timer    <= check_timer_n;
      lock           <= lock_n;
      armed          <= armed_n;
      fail           <= fail_n;
      loss           <= loss_n;
      loss_count     <= loss_count_n;
      retries_used   <= retries_used_n;
      tm_found       <= tm_found_n;
      pgain_q        <= pgain_n;
      div_rst_n      <= div_rst_n_n;
      cnt_en         <= cnt_en_n;
      cnt_clr        <= cnt_clr_n;
      gear           <= gear_out_n;
    end

  // the presets show on the outputs until the first edge after reset
  assign en        = fresh ? preset_mode : en_q;
  assign code      = fresh ? int_preset : acc[13:3];
  assign pgain     = (fresh && direct_start) ? track_pgain_m : pgain_q;
  assign tm_next   = tm_n;
  assign code_next = acc_n[13:3];

endmodule
