// Known-answer test of cunal_decode against the fold-frame time model.
`timescale 1ns / 1ps

module tb_decode;

  import fold_model::*;

  parameter int OFFSET = 100;   // FINE_OFFSET of every instance, LSB

  // The window starts half an LSB past OFFSET, so a clean decode rounds t / LSB.
  localparam real SHIFT_TAU = (OFFSET + 0.5) / 32.0;
  localparam int  WORDS     = 65536;

  logic clk = 1'b0, rst_n = 1'b0, locate = 1'b0, assemble = 1'b0;
  logic [15:0] arbc;
  logic [31:0] arbf;
  // Instance i decodes with X_RISE = 3 * i.
  localparam int INSTANCES = 6;
  logic [7:0]  rise_gray [INSTANCES];
  logic [7:0]  fall_gray [INSTANCES];
  logic [15:0] word      [INSTANCES];
  logic        valid     [INSTANCES];

  int checks = 0, failures = 0;
  int seed = 20261219;
  bit bubbles = 1'b1;

  // DEVICES UNDER TEST
  for (genvar i = 0; i < INSTANCES; i++) begin : dut
    cunal_decode #(.X_RISE(3 * i), .FINE_OFFSET(OFFSET)) decode (
      .clk, .rst_n, .locate, .assemble,
      .arbc, .arbf,
      .rise_gray(rise_gray[i]), .fall_gray(fall_gray[i]),
      .word(word[i]), .valid(valid[i])
    );
  end

  task automatic tick;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  // ONE STOP
  // t is the hit time from the fire edge. forced >= 0 replaces the coarse
  // code by that interval, as a coarse arbiter one interval off would give.
  task automatic stop(input real t, input real c, input real x_fraction, input real span,
                      input int forced, input int tolerance, input string label);
    real start = t / TAU_NS + SHIFT_TAU;
    real coarse = start + c;
    int  expected = $rtoi($floor(t / LSB_NS + 0.5));
    bit  in_range = expected >= 0 && expected < WORDS;
    bit  edge_case = expected > -tolerance - 1 && expected < tolerance + 1
                     || expected > WORDS - tolerance - 2 && expected < WORDS + tolerance + 1;
    arbf = fine_samples(start, span, bubbles);
    arbc = forced >= 0 ? coarse_code(forced) : coarse_samples(coarse, bubbles);
    for (int i = 0; i < INSTANCES; i++) begin
      rise_gray[i] = rise_count(coarse, 3 * i, x_fraction, bubbles);
      fall_gray[i] = fall_count(coarse, 3 * i, x_fraction, bubbles);
    end
    locate = 1'b1;
    tick();
    locate = 1'b0;
    assemble = 1'b1;
    tick();
    assemble = 1'b0;
    for (int i = 0; i < INSTANCES; i++) begin
      int difference = int'(word[i]) - expected;
      bit wrong;
      if (valid[i])
        wrong = !(in_range || edge_case) || difference > tolerance || difference < -tolerance;
      else
        wrong = in_range && !edge_case;
      checks++;
      if (wrong) begin
        failures++;
        if (failures <= 20)
          $display("FAIL %s t=%.4f ns c=%.2f x_rise=%0d x_fraction=%.1f forced=%0d: valid=%b word=%0d expected=%0d",
                   label, t, c, 3 * i, x_fraction, forced, valid[i], word[i], expected);
      end
    end
  endtask

  // STOP SETS
  real C_VALUES [3]        = '{0.15, 0.5, 0.85};
  real X_FRACTIONS [3]     = '{0.1, 0.5, 0.9};
  real SWEEP_FROM [3]      = '{-1.2, 62.8, 126.5};   // periods
  real SWEEP_TO [3]        = '{2.2, 64.2, 129.2};
  real R1_FRACTIONS [5]    = '{0.1, 0.3, 0.5, 0.7, 0.9};
  int  R1_PERIODS [3]      = '{0, 37, 127};
  int  CROSSING_PERIODS [9] = '{0, 1, 2, 63, 64, 65, 126, 127, 128};

  function automatic real from_start(input real start);
    return (start - SHIFT_TAU) * TAU_NS;
  endfunction

  initial begin
    bit quick;   // leaves the sweeps out
    quick = $test$plusargs("quick");
    void'($urandom(seed));
    #1 rst_n = 1'b1;

    // Sweep over whole periods with bubbles, finest at the middle c and
    // capture point. The steps share no factor with the LSB.
    if (!quick) begin
      foreach (C_VALUES[i])
        foreach (X_FRACTIONS[j])
          foreach (SWEEP_FROM[s])
            for (real t = SWEEP_FROM[s] * PERIOD_NS; t < SWEEP_TO[s] * PERIOD_NS;
                 t += i == 1 && j == 1 ? 0.0031 : 0.0173)
              stop(t, C_VALUES[i], X_FRACTIONS[j], 1.0, -1, 1, "sweep");
    end

    // Stops at fixed fractions of every interval, coarse bits clean.
    bubbles = 1'b0;
    foreach (C_VALUES[i])
      foreach (R1_PERIODS[p])
        for (int interval = 0; interval < 16; interval++)
          foreach (R1_FRACTIONS[f])
            stop(from_start(16.0 * R1_PERIODS[p] + interval + R1_FRACTIONS[f]),
                 C_VALUES[i], 0.5, 1.0, -1, 1, "interval");

    // Coarse instant 5 ps either side of every crossing, with the coarse bits
    // forced to both neighbours. Crossing 0 is the period boundary, where the
    // decode needs its carry and borrow.
    foreach (C_VALUES[i])
      foreach (X_FRACTIONS[j])
        foreach (CROSSING_PERIODS[p])
          for (int crossing = 0; crossing < 16; crossing++)
            for (int side = -1; side <= 1; side += 2)
              for (int forced = crossing - 1; forced <= crossing; forced++)
                stop(from_start(16.0 * CROSSING_PERIODS[p] + crossing + side * 0.005 / TAU_NS - C_VALUES[i]),
                     C_VALUES[i], X_FRACTIONS[j], 1.0, wrap16(forced), 1, "crossing");

    // Window ends.
    foreach (C_VALUES[i]) begin
      for (real late = 0.1; late < 1.55; late += 0.1)
        stop(128.0 * PERIOD_NS + late, C_VALUES[i], 0.5, 1.0, -1, 1, "after window");
      stop(127.0 * PERIOD_NS + 4.1, C_VALUES[i], 0.5, 1.0, -1, 1, "last period");
      stop(0.2, C_VALUES[i], 0.5, 1.0, -1, 1, "first period");
      stop(-3.5, C_VALUES[i], 0.5, 1.0, -1, 1, "before fire");
    end

    // Bank span 5% short (no edge in some windows) and 5% long (two edges).
    bubbles = 1'b1;
    if (!quick) begin
      foreach (C_VALUES[i])
        for (real t = -0.5 * PERIOD_NS; t < 1.5 * PERIOD_NS; t += 0.0113) begin
          stop(t, C_VALUES[i], 0.5, 0.95, -1, 3, "short span");
          stop(t, C_VALUES[i], 0.5, 1.05, -1, 3, "long span");
        end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
