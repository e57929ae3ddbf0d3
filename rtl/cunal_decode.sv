// Arrival word from the arbiter decisions and the captured period counts, in two register stages.
module cunal_decode #(
  parameter int X_RISE      = 0,  // fold interval in which the captured rising count changes
  parameter int FINE_OFFSET = 0   // LSB taken off the fine time, -4096 to 4096
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        locate,     // load the interval, edge and count stage
  input  logic        assemble,   // load the word
  input  logic [15:0] arbc,
  input  logic [31:0] arbf,
  input  logic [7:0]  rise_gray,
  input  logic [7:0]  fall_gray,
  output logic [15:0] word,
  output logic        valid       // one period, for a word inside the window
);

  import cunal_pkg::*;

  if (X_RISE < 0 || X_RISE > 15) begin : bad_x_rise
    $error("X_RISE must lie in 0 to 15");
  end
  if (FINE_OFFSET < -4096 || FINE_OFFSET > 4096) begin : bad_fine_offset
    $error("FINE_OFFSET must lie in -4096 to 4096");
  end

  // COARSE INTERVAL
  // Arbiters k and k+8 decide the same crossing. Counting both halves makes a
  // split pair count once, and the rounding below then picks one of the two
  // neighbouring intervals, either of which the edge choice tolerates.
  logic [4:0] evidence;
  logic       lower_half;
  logic [3:0] interval;

  assign evidence   = 5'($countones({arbc[7:0], ~arbc[15:8]}));
  assign lower_half = arbc[0] | ~arbc[8];
  assign interval   = lower_half ? 4'((evidence - 5'd1) >> 1) : 4'(5'd15 - (evidence >> 1));

  // FINE COUNT
  // Counting every sample equal to the first one, not the first change,
  // keeps a bubble next to the edge to one LSB.
  logic       level_before;
  logic [5:0] samples_before;

  assign level_before   = arbf[0];
  assign samples_before = 6'($countones(~(arbf ^ {32{level_before}})));

  // FOLD EDGE
  // The edge in the window is interval or interval + 1, and the level before
  // it has the parity of the edge.
  logic [4:0] edge_index;

  assign edge_index = {1'b0, interval} + 5'(level_before != interval[0]);

  // PERIOD INDEX
  // Take the counter whose outputs are furthest from changing, and refer its
  // count to the period that holds the coarse sampling instant.
  logic [3:0] from_rise;
  logic       use_rise;
  logic [7:0] rise_period, fall_period, period_base;

  assign from_rise   = interval - 4'(X_RISE);
  assign use_rise    = from_rise >= 4'd4 && from_rise <= 4'd11;
  assign rise_period = gray_to_binary(rise_gray) + 8'(int'(interval) < X_RISE);
  assign fall_period = gray_to_binary(fall_gray) - 8'd1 + 8'(int'(interval) < X_RISE + 8)
                       + 8'(int'(interval) + 8 < X_RISE);
  assign period_base = use_rise ? rise_period : fall_period;

  // STAGE ONE
  logic [4:0] edge_held;
  logic [5:0] before_held;
  logic [7:0] period_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edge_held   <= '0;
      before_held <= '0;
      period_held <= '0;
    end else if (locate) begin
      edge_held   <= edge_index;
      before_held <= samples_before;
      period_held <= period_base;
    end

  // ASSEMBLY
  // The bits of the signed fine sum above the ninth are the carry or borrow
  // into the period.
  logic signed [13:0] fine_sum;
  logic signed [4:0]  period_step;
  logic [7:0]         period;

  assign fine_sum    = 14'(32 * int'(edge_held) - int'(before_held) - FINE_OFFSET);
  assign period_step = fine_sum[13:9];
  assign period      = period_held + {{3{period_step[4]}}, period_step};

  // STAGE TWO
  // Counts below the fire edge and past the window both have bit 7 set.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      word <= '0;
    else if (assemble)
      word <= {period[6:0], fine_sum[8:0]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= assemble & ~period[7];

endmodule
