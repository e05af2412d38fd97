module lock_detect #(
  parameter int LONGEST_RUN = 3,
  parameter int WINDOW      = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic decision,
  input  logic clear,
  output logic lock
);

  localparam int RUN_WIDTH    = $clog2(LONGEST_RUN + 2);
  localparam int WINDOW_WIDTH = $clog2(WINDOW + 1);

  logic                    previous;
  logic [RUN_WIDTH-1:0]    run_length;
  logic [WINDOW_WIDTH-1:0] quiet;
  logic [RUN_WIDTH-1:0]    run_next;
  logic [WINDOW_WIDTH-1:0] quiet_next;

  // run length saturates one above the longest allowed run
  always_comb begin
    if (decision != previous)
      run_next = RUN_WIDTH'(1);
    else if (run_length <= RUN_WIDTH'(LONGEST_RUN))
      run_next = run_length + RUN_WIDTH'(1);
    else
      run_next = run_length;

    if (!enable || run_next > RUN_WIDTH'(LONGEST_RUN))
      quiet_next = '0;
    else if (quiet < WINDOW_WIDTH'(WINDOW))
      quiet_next = quiet + WINDOW_WIDTH'(1);
    else
      quiet_next = quiet;
  end

  // lock holds until reset or clear
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous   <= 1'b0;
      run_length <= '0;
      quiet      <= '0;
      lock       <= 1'b0;
    end else begin
      previous   <= decision;
      run_length <= run_next;
      if (clear) begin
        quiet <= '0;
        lock  <= 1'b0;
      end else begin
        quiet <= quiet_next;
        lock  <= lock || quiet_next == WINDOW_WIDTH'(WINDOW);
      end
    end

endmodule
