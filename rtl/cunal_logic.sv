// Shot sequence, period counters and word assembly of the Cunal timing channel.
module cunal_logic #(
  parameter int X_RISE      = 0,
  parameter int FINE_OFFSET = 0
) (
  input  logic        CLK_BUF,
  input  logic        RST_N,
  input  logic        SHOT,
  input  logic        HIT,
  input  logic        DET,
  input  logic [15:0] ARBC,
  input  logic [31:0] ARBF,
  output logic        HOLD,
  output logic        ARM,
  output logic        CLEAR,
  output logic        FOLD_EN,
  output logic        DLL_RST,
  output logic        LASER,
  output logic [15:0] WORD,
  output logic        VALID
);

  import cunal_pkg::*;

  // SHOT EVENTS
  // Values of the rising count just before the edge on which each event
  // happens. The count reads n after edge En, and the fire edge is E0.
  localparam logic [7:0] BEFORE_ARM     = binary_to_gray(8'(-2));   // E-1
  localparam logic [7:0] BEFORE_FIRE    = binary_to_gray(8'(-1));   // E0
  localparam logic [7:0] BEFORE_DISARM  = binary_to_gray(8'd128);   // E129
  localparam logic [7:0] BEFORE_CLOSE   = binary_to_gray(8'd129);   // E130

  assign DLL_RST = ~RST_N;

  // CONVERSION STATE
  typedef enum logic [2:0] {
    READY,      // waiting for a hit
    SETTLE,     // arbiters still resolving
    LOCATE,
    ASSEMBLE,
    REPORT,     // VALID high
    CLEARING    // CLEAR high until DET is seen low
  } conversion_t;

  conversion_t conversion;

  // SHOT STATE
  logic running;    // counters run, from the shot request until the shot ends
  logic closing;    // window and fold over, waiting for the last conversion
  logic shot_start, shot_end;
  logic [7:0] rise_gray, fall_gray;
  logic [2:0] hit_sync;

  // SHOT is taken by a single flop, so it must be launched from the CLK_BUF
  // domain.
  assign shot_start = SHOT & ~running;

  // The shot ends only once no hit is left in the synchroniser. HIT can rise
  // only while ARM is high, and ARM falls a period before closing is set, so
  // every hit of the shot has reached hit_sync by then.
  assign shot_end = closing & (conversion == READY) & (hit_sync[1:0] == 2'b00);

  // CLOCK GATE
  // All flops but the counters and the HIT capture run from gated_clock. The
  // kit's gate latches its enable while CLK_BUF is low, so SHOT opens it for
  // the first edge of a shot. VALID and CLEAR are both high only while the
  // conversion is away from READY, so the enable holds them too. Both counters
  // reload on the first edges of a shot, so they need no edge after a shot
  // ends.
  logic gate_enable, gated_clock;

  assign gate_enable = SHOT | running | (conversion != READY);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK_BUF),
    .GATE (gate_enable),
    .GCLK (gated_clock)
  );

  // COUNT AND CAPTURE CLOCKS
  // The counters run from a short branch of their own: a second gate on the
  // same enable, then one clkbuf_8 for their 16 flops. HIT reaches the 16
  // capture flops through the same two cells, its gate held open, so the two
  // paths cancel at every corner and a captured count changes only the count
  // flops' clock-to-output time after HIT, whose spread from ff to ss fits
  // the decode's window. The flow must keep these four cells and their loads.
  logic count_gated, count_clock, hit_gated, capture_clock;

  sky130_fd_sc_hd__dlclkp_1 count_gate (
    .CLK  (CLK_BUF),
    .GATE (gate_enable),
    .GCLK (count_gated)
  );

  sky130_fd_sc_hd__clkbuf_8 count_buffer (    // 16 count flops and one clock inverter
    .A (count_gated),
    .X (count_clock)
  );

  sky130_fd_sc_hd__dlclkp_1 hit_gate (        // replica of count_gate, always open
    .CLK  (HIT),
    .GATE (1'b1),
    .GCLK (hit_gated)
  );

  sky130_fd_sc_hd__clkbuf_8 hit_buffer (      // replica of count_buffer, 16 capture flops
    .A (hit_gated),
    .X (capture_clock)
  );

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      running <= 1'b0;
      closing <= 1'b0;
      FOLD_EN <= 1'b0;
      HOLD    <= 1'b1;
      ARM     <= 1'b0;
      LASER   <= 1'b0;
    end else if (shot_start) begin
      running <= 1'b1;
      FOLD_EN <= 1'b1;
      HOLD    <= 1'b0;
    end else if (running) begin
      LASER <= rise_gray == BEFORE_FIRE;
      if (rise_gray == BEFORE_ARM)
        ARM <= 1'b1;
      if (rise_gray == BEFORE_DISARM)
        ARM <= 1'b0;
      if (rise_gray == BEFORE_CLOSE) begin
        FOLD_EN <= 1'b0;
        HOLD    <= 1'b1;
        closing <= 1'b1;
      end
      if (shot_end) begin
        running <= 1'b0;
        closing <= 1'b0;
      end
    end

  // PERIOD COUNTERS
  // The falling register takes the rising count plus one at each falling
  // edge, so it reads n + 1 after the falling edge of period n and changes
  // one bit at a time like the rising counter. Both reset to zero, so every
  // count bit of an edge is the same reset flop, with no set flop behind a
  // clock inverter, and the bits of a count change together. The reset value
  // is never read: both load COUNT_START on every edge before a shot runs.
  always_ff @(posedge count_clock or negedge RST_N)
    if (!RST_N)
      rise_gray <= '0;
    else if (!running)
      rise_gray <= COUNT_START;
    else
      rise_gray <= gray_increment(rise_gray);

  always_ff @(negedge count_clock or negedge RST_N)
    if (!RST_N)
      fall_gray <= '0;
    else if (!running)
      fall_gray <= rise_gray;
    else
      fall_gray <= gray_increment(rise_gray);

  // HIT CAPTURE
  // Clocked by HIT through its replica path. Both counts are Gray, so a
  // capture during a step reads one of the two neighbours, and the decode
  // uses the quiet one.
  logic [7:0] rise_captured, fall_captured;

  always_ff @(posedge capture_clock or negedge RST_N)
    if (!RST_N) begin
      rise_captured <= '0;
      fall_captured <= '0;
    end else begin
      rise_captured <= rise_gray;
      fall_captured <= fall_gray;
    end

  // SYNCHRONISERS
  // hit_sync has two stages, then one for the edge.
  logic [1:0] det_sync;
  logic       hit_seen;

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      hit_sync <= '0;
      det_sync <= '0;
    end else begin
      hit_sync <= {hit_sync[1:0], HIT};
      det_sync <= {det_sync[0], DET};
    end

  assign hit_seen = hit_sync[1] & ~hit_sync[2];

  // CONVERSION SEQUENCE
  // ARBC, ARBF and the captured counts are static from a few ns after HIT
  // until CLEAR, and are sampled two periods after the synchronised edge.
  // Their paths into the held registers are therefore multicycle paths. CLEAR
  // is high from reset until DET is seen low, so the hit latch starts cleared.
  logic [15:0] arbc_held;
  logic [31:0] arbf_held;
  logic [7:0]  rise_held, fall_held;

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      conversion <= CLEARING;
      CLEAR      <= 1'b1;
    end else
      case (conversion)
        READY:    if (hit_seen) conversion <= SETTLE;
        SETTLE:   conversion <= LOCATE;
        LOCATE:   conversion <= ASSEMBLE;
        ASSEMBLE: conversion <= REPORT;
        REPORT: begin
          conversion <= CLEARING;
          CLEAR      <= 1'b1;
        end
        CLEARING: if (!det_sync[1]) begin
          conversion <= READY;
          CLEAR      <= 1'b0;
        end
        default:  conversion <= CLEARING;
      endcase

  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N) begin
      arbc_held <= '0;
      arbf_held <= '0;
      rise_held <= '0;
      fall_held <= '0;
    end else if (conversion == SETTLE) begin
      arbc_held <= ARBC;
      arbf_held <= ARBF;
      rise_held <= rise_captured;
      fall_held <= fall_captured;
    end

  // DECODE
  cunal_decode #(
    .X_RISE      (X_RISE),
    .FINE_OFFSET (FINE_OFFSET)
  ) decode (
    .clk       (gated_clock),
    .rst_n     (RST_N),
    .locate    (conversion == LOCATE),
    .assemble  (conversion == ASSEMBLE),
    .arbc      (arbc_held),
    .arbf      (arbf_held),
    .rise_gray (rise_held),
    .fall_gray (fall_held),
    .word      (WORD),
    .valid     (VALID)
  );

endmodule
