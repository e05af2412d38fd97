module pi_filter #(
  parameter int CODE_WIDTH     = 10,
  parameter int FRACTION_WIDTH = 3
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  bb,
  input  logic [CODE_WIDTH-1:0] preset,
  input  logic [7:0]            start_cycles,
  input  logic [2:0][7:0]       rung_cycles,
  input  logic [2:0][7:0]       rung_pgain,
  input  logic [3:0][7:0]       rung_step,
  input  logic [7:0]            track_base,
  input  logic [1:0]            m,
  output logic                  decision,
  output logic                  tracking,
  output logic [1:0]            gear,
  output logic [7:0]            pgain,
  output logic [CODE_WIDTH-1:0] code
);

  localparam int ACC_WIDTH = CODE_WIDTH + FRACTION_WIDTH;
  localparam logic [ACC_WIDTH-1:0] HALF_STEP = ACC_WIDTH'(1) << (FRACTION_WIDTH - 1);

  logic                 running;
  logic [7:0]           elapsed;
  logic [ACC_WIDTH-1:0] accumulator;

  logic                 running_next;
  logic [1:0]           gear_next;
  logic [7:0]           elapsed_next;
  logic [7:0]           rung_length;
  logic [ACC_WIDTH-1:0] accumulator_next;
  logic [ACC_WIDTH-1:0] step;
  logic [ACC_WIDTH:0]   raised;
  logic [7:0]           track_pgain;
  logic [7:0]           pgain_next;
  logic [3:0][7:0]      gear_pgain;
  logic [ACC_WIDTH-1:0] raised_saturated;

  // The CMOS copy of bb settles a few hundred ps after the rising reference
  // edge, about the clock insertion delay, so it is taken on the falling edge
  // and used at the next rising edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) decision <= 1'b0;
    else        decision <= bb;

  // start wait and gear ladder
  assign rung_length = rung_cycles[gear == 2'd3 ? 2'd2 : gear];

  always_comb begin
    running_next = running;
    gear_next    = gear;
    elapsed_next = elapsed + 8'd1;

    if (!running) begin
      if (elapsed_next >= start_cycles) begin
        running_next = 1'b1;
        elapsed_next = '0;
      end
    end else if (gear == 2'd3) begin
      elapsed_next = elapsed;
    end else if (elapsed_next >= rung_length) begin
      gear_next    = gear + 2'd1;
      elapsed_next = '0;
    end
  end

  // integral path, saturating at both rails
  assign step             = ACC_WIDTH'(rung_step[gear]);
  assign raised           = {1'b0, accumulator} + {1'b0, step};
  assign raised_saturated = raised[ACC_WIDTH] ? '1 : raised[ACC_WIDTH-1:0];

  always_comb begin
    // Load the preset half a code step up, so the first tracking steps move
    // the code after two steps up or three down rather than four and one.
    if (!running)
      accumulator_next = {preset, FRACTION_WIDTH'(0)} | HALF_STEP;
    else if (decision)
      accumulator_next = raised_saturated;
    else
      accumulator_next = (accumulator < step) ? '0 : accumulator - step;
  end

  // proportional gain, tracking rung scaled by M
  assign track_pgain = 8'((12'(track_base) * (12'd5 + 12'(m)) + 12'd4) >> 3);
  assign gear_pgain  = {track_pgain, rung_pgain};
  assign pgain_next  = running_next ? gear_pgain[gear_next] : '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running     <= 1'b0;
      gear        <= '0;
      elapsed     <= '0;
      accumulator <= '0;
      pgain       <= '0;
    end else begin
      running     <= running_next;
      gear        <= gear_next;
      elapsed     <= elapsed_next;
      accumulator <= accumulator_next;
      pgain       <= pgain_next;
    end

  assign tracking = running && gear == 2'd3;
  assign code     = running ? accumulator[ACC_WIDTH-1 -: CODE_WIDTH] : preset;

endmodule
