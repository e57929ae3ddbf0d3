// One shot with one hit through the d_cosim wrapper's vector ports.
`timescale 1ns / 1ps

module tb_cosim;

  localparam real PERIOD_NS = 1000.0 / 240.0;

  // The channel's tt delays put the coarse instant of a hit 20.3 ns after the
  // fire edge in interval 0, with fifteen fine samples before fold edge 0, and
  // the rising count reads 4 at the hit. With X_RISE = 5 and FINE_OFFSET = 108
  // the word is 4 * 512 + 512 - 15 - 108.
  localparam logic [15:0] ARBC     = 16'hfe01;
  localparam logic [31:0] ARBF     = 32'hffff_8000;
  localparam int          EXPECTED = 2437;

  logic CLK_BUF = 1'b0, RST_N = 1'b0, SHOT = 1'b0, HIT = 1'b0, DET = 1'b0;
  wire  [22:0] out;

  cunal_cosim #(.X_RISE(5), .FINE_OFFSET(108)) dut (
    .in_high ({DET, HIT, SHOT, RST_N, CLK_BUF, ARBC}),
    .in_low  (ARBF),
    .out
  );

  wire [15:0] WORD    = out[15:0];
  wire        VALID   = out[16];
  wire        LASER   = out[17];
  wire        ARM     = out[18];
  wire        CLEAR   = out[19];
  wire        FOLD_EN = out[20];
  wire        HOLD    = out[21];
  wire        DLL_RST = out[22];

  int checks = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  always #(PERIOD_NS / 2.0) CLK_BUF = ~CLK_BUF;

  // EDGES AND PULSES
  int edges = 0, laser_edge = -1, lasers = 0, valids = 0;
  logic [15:0] word_seen = '0;
  real valid_time = -1.0, clear_time = -1.0;

  always @(posedge CLK_BUF) edges++;
  always @(posedge LASER) begin
    lasers++;
    laser_edge = edges;
  end
  always @(posedge VALID) begin
    valids++;
    valid_time = $realtime;
  end
  always @(negedge CLK_BUF) if (VALID) word_seen = WORD;
  always @(posedge CLEAR) clear_time = $realtime;
  always @(posedge CLEAR) HIT = 1'b0;

  initial begin
    #10.0;
    check(DLL_RST === 1'b1 && HOLD === 1'b1, "DLL_RST or HOLD low in reset");
    RST_N = 1'b1;
    #1.0;
    check(DLL_RST === 1'b0, "DLL_RST not released with RST_N");

    // SHOT 1 ns after a rising edge, held for one period
    @(posedge CLK_BUF);
    #1.0;
    edges = 0;
    SHOT = 1'b1;
    #(PERIOD_NS) SHOT = 1'b0;
    check(FOLD_EN === 1'b1 && HOLD === 1'b0, "FOLD_EN or HOLD did not follow SHOT");

    // hit 20.3 ns after the fire edge
    wait (laser_edge >= 0);
    #20.3;
    check(ARM === 1'b1, "ARM low at the hit");
    DET = 1'b1;
    HIT = 1'b1;
    #3.0 DET = 1'b0;

    #(20.0 * PERIOD_NS);
    check(laser_edge == 8 && lasers == 1, $sformatf("LASER rose %0d times, on edge %0d", lasers, laser_edge));
    check(valids == 1, $sformatf("VALID rose %0d times", valids));
    check(word_seen == EXPECTED, $sformatf("word %0d, expected %0d", word_seen, EXPECTED));
    check(clear_time > valid_time && valid_time > 0.0, "CLEAR did not follow VALID");
    check(CLEAR === 1'b0 && HIT === 1'b0, "CLEAR not released");

    $display("word = %0d", word_seen);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
