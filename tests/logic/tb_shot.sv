// Shot sequence and whole conversions of cunal_logic, with the front end, hit latch and arbiters modelled.
`timescale 1ns / 1fs

module tb_shot;

  import fold_model::*;

  parameter int X_RISE = 0;

  // The counters step on the clock edges themselves, so the captured rising
  // count changes at SHIFT_TAU + C_NOMINAL into each fold period, inside
  // interval X_RISE. The window starts half an LSB past the offset.
  localparam int  OFFSET    = 32 * X_RISE + 3;
  localparam real SHIFT_TAU = (OFFSET + 0.5) / 32.0;
  localparam real C_NOMINAL = 0.5;
  localparam real DET_NS    = 3.0;     // detection pulse of the front end
  localparam real SETTLE_NS = 2.0;     // arbiters undefined this long after HIT

  logic        CLK_BUF = 1'b0, RST_N = 1'bx, SHOT = 1'b0, HIT = 1'b0, DET = 1'b0;
  logic [15:0] ARBC = 'x;
  logic [31:0] ARBF = 'x;
  wire         HOLD, ARM, CLEAR, FOLD_EN, DLL_RST, LASER, VALID;
  wire  [15:0] WORD;

  cunal_logic #(.X_RISE(X_RISE), .FINE_OFFSET(OFFSET)) dut (.*);

  int  checks = 0, failures = 0;
  int  seed = 7;
  real fire_time = -1.0;      // E0 of the running shot, from LASER
  real planned_fire = -1.0;   // E0 expected from SHOT
  real c_value = C_NOMINAL;
  real det_width = DET_NS;
  real hit_delay = 0.0;       // DET to HIT in the hit latch

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return a - b < 0.001 && b - a < 0.001;
  endfunction

  always #(PERIOD_NS / 2.0) CLK_BUF = ~CLK_BUF;

  // FRONT END AND HIT LATCH
  // A photon is detected unless HOLD keeps the SPAD off or DET is still
  // high. HIT is a flop on DET's rising edge with ARM as data, cleared by
  // CLEAR, and rises hit_delay after DET.
  real hit_time = -1.0;

  task automatic latch_hit;
    if (!CLEAR) begin
      HIT = 1'b1;
      hit_time = $realtime;
    end
  endtask

  task automatic photon;
    if (HOLD || DET)
      return;
    DET = 1'b1;
    if (ARM && !CLEAR) begin
      if (hit_delay == 0.0)
        latch_hit();
      else
        fork
          begin
            #(hit_delay) latch_hit();
          end
        join_none
    end
    fork
      begin
        #(det_width) DET = 1'b0;
      end
    join_none
  endtask

  always @(posedge CLEAR) HIT = 1'b0;

  // ARBITERS
  always @(posedge HIT) begin : arbiters
    real t, start;
    logic [15:0] coarse;
    logic [31:0] fine;
    t = $realtime - planned_fire;
    start = t / TAU_NS + SHIFT_TAU;
    coarse = coarse_samples(start + c_value, 1'b1);
    fine = fine_samples(start, 1.0, 1'b1);
    ARBC = 'x;
    ARBF = 'x;
    #(SETTLE_NS);
    if (HIT) begin
      ARBC = coarse;
      ARBF = fine;
    end
  end

  always @(posedge CLEAR) begin
    ARBC = 'x;
    ARBF = 'x;
  end

  // EXPECTED WORDS
  // VALID is sampled in the middle of each of the ten periods after a hit.
  task automatic expect_hit(input real t, input string label);
    int expected = $rtoi($floor(t / LSB_NS + 0.5));
    bit in_range = expected >= 0 && expected < 65536;
    int valid_count = 0;
    logic [15:0] word_seen;
    repeat (10) begin
      @(negedge CLK_BUF);
      if (VALID) begin
        if (valid_count == 0)
          word_seen = WORD;
        valid_count++;
      end
    end
    if (in_range) begin
      check(valid_count == 1, $sformatf("%s: one VALID for t=%.4f ns, saw %0d", label, t, valid_count));
      if (valid_count == 1)
        check(int'(word_seen) - expected <= 1 && expected - int'(word_seen) <= 1,
              $sformatf("%s: t=%.4f ns word %0d (coarse %0d), expected %0d (coarse %0d)",
                        label, t, word_seen, word_seen >> 9, expected, expected >>> 9));
    end else
      check(valid_count == 0, $sformatf("%s: no VALID for t=%.4f ns outside the window, saw %0d", label, t, valid_count));
  endtask

  // Photon at t from the fire edge. Every stop is placed where ARM is high
  // and the previous conversion should have ended.
  task automatic stop_at(input real t, input string label);
    bit ready;
    if ($realtime > planned_fire + t) begin
      check(1'b0, $sformatf("%s: stop at %.3f ns scheduled in the past", label, t));
      return;
    end
    #(planned_fire + t - $realtime);
    ready = ARM && !CLEAR && !HIT && !DET && !HOLD;
    photon();
    if (hit_delay > 0.0)
      #(hit_delay + 0.0005);
    check(ready && HIT && near(hit_time, $realtime),
          $sformatf("%s: photon at t=%.3f ns latched=%b, channel ready=%b", label, t, HIT, ready));
    if (ready)
      expect_hit(t + hit_delay, label);
  endtask

  // SEQUENCE CHECKS
  // Edges are numbered from SHOT, the first rising edge after it being 1.
  int  edge_number = 0;
  real edge_time [0:140];
  real laser_rise = -1.0, laser_fall = -1.0, arm_rise = -1.0, arm_fall = -1.0;
  real fold_rise = -1.0, fold_fall = -1.0, hold_fall = -1.0, hold_rise = -1.0;
  int  laser_edge = -1, lasers = 0;

  always @(posedge CLK_BUF) begin
    edge_number++;
    if (edge_number <= 140)
      edge_time[edge_number] = $realtime;
  end

  always @(posedge LASER) begin
    lasers++;
    laser_edge = edge_number;
    laser_rise = $realtime;
    fire_time = $realtime;
  end
  always @(negedge LASER) laser_fall = $realtime;
  always @(posedge ARM) arm_rise = $realtime;
  always @(negedge ARM) arm_fall = $realtime;
  always @(posedge FOLD_EN) fold_rise = $realtime;
  always @(negedge FOLD_EN) fold_fall = $realtime;
  always @(negedge HOLD) hold_fall = $realtime;
  always @(posedge HOLD) hold_rise = $realtime;

  // VALID lasts one period, and CLEAR rises only after it.
  real valid_rise = -1.0, valid_fall = -1.0, clear_rise = -1.0;
  always @(posedge VALID) valid_rise = $realtime;
  always @(negedge VALID) begin
    valid_fall = $realtime;
    if (valid_rise >= 0.0)
      check(near(valid_fall - valid_rise, PERIOD_NS), $sformatf("VALID lasted %.3f ns", valid_fall - valid_rise));
  end
  always @(posedge CLEAR) begin
    clear_rise = $realtime;
    check(!VALID, "CLEAR rose while VALID was high");
  end

  // CLEAR is released only after DET has been low for a whole period, and
  // within 40 ns of the hit when DET is short.
  real det_fall = -1.0, clear_fall = -1.0, slowest_release = 0.0;
  always @(negedge DET) det_fall = $realtime;
  always @(negedge CLEAR) begin
    clear_fall = $realtime;
    if (RST_N && hit_time >= 0.0) begin
      check(!DET && $realtime - det_fall > PERIOD_NS - 0.001,
            $sformatf("CLEAR released %.3f ns after DET fell", $realtime - det_fall));
      if (det_width <= DET_NS) begin
        check($realtime - hit_time < 40.0, $sformatf("CLEAR released %.3f ns after the hit", $realtime - hit_time));
        if ($realtime - hit_time > slowest_release)
          slowest_release = $realtime - hit_time;
      end
    end
  end

  // GATED CLOCK
  // Without a conversion the shot ends at E131. A conversion keeps the gate
  // open until two edges after CLEAR is released, when the synchroniser
  // has emptied.
  int  gated_edges = 0;
  real gated_last = -1.0;

  always @(posedge dut.gated_clock) begin
    gated_edges++;
    gated_last = $realtime;
  end

  task automatic gate_closed(input string label);
    int edges_before;
    real last_allowed = fire_time + 131.0 * PERIOD_NS;
    if (clear_fall + 2.0 * PERIOD_NS > last_allowed)
      last_allowed = clear_fall + 2.0 * PERIOD_NS;
    #(4.0 * PERIOD_NS);
    edges_before = gated_edges;
    #(8.0 * PERIOD_NS);
    check(gated_edges == edges_before, $sformatf("%s: %0d gated edges between shots", label, gated_edges - edges_before));
    check(gated_last > fire_time + 131.0 * PERIOD_NS - 0.001 && gated_last < last_allowed + 0.001,
          $sformatf("%s: last gated edge at E%.3f", label, (gated_last - fire_time) / PERIOD_NS));
    check(!HIT && !CLEAR && !VALID && dut.conversion == dut.READY,
          $sformatf("%s: channel not idle between shots (HIT=%b CLEAR=%b)", label, HIT, CLEAR));
  endtask

  // ONE SHOT
  // SHOT is raised 1 ns after a rising edge and held for one period. The
  // stops are placed from the fire edge that the shot should have.
  task automatic start_shot;
    wait (!FOLD_EN && HOLD && !CLEAR);
    @(posedge CLK_BUF);
    #1.0;
    fire_time = -1.0;
    lasers = 0;
    edge_number = 0;
    planned_fire = $realtime - 1.0 + 8.0 * PERIOD_NS;
    SHOT = 1'b1;
    fork
      begin
        #(PERIOD_NS) SHOT = 1'b0;
      end
    join_none
  endtask

  task automatic end_shot(input string label);
    wait (fire_time >= 0.0);
    wait (edge_number >= 140);
    check(lasers == 1, $sformatf("%s: LASER rose %0d times", label, lasers));
    check(near(fire_time, planned_fire), $sformatf("%s: fire edge %.3f ns off", label, fire_time - planned_fire));
    check(laser_edge == 8, $sformatf("%s: LASER rose on edge %0d after SHOT", label, laser_edge));
    check(near(laser_fall - laser_rise, PERIOD_NS), $sformatf("%s: LASER high %.3f ns", label, laser_fall - laser_rise));
    check(near(fold_rise, edge_time[1]) && near(hold_fall, edge_time[1]),
          $sformatf("%s: FOLD_EN or HOLD did not change on the first edge", label));
    check(near(arm_rise, fire_time - PERIOD_NS), $sformatf("%s: ARM rose %.3f ns before the fire edge", label, fire_time - arm_rise));
    check(near(arm_fall, fire_time + 129 * PERIOD_NS), $sformatf("%s: ARM fell at E%.3f", label, (arm_fall - fire_time) / PERIOD_NS));
    check(near(fold_fall, fire_time + 130 * PERIOD_NS), $sformatf("%s: FOLD_EN fell at E%.3f", label, (fold_fall - fire_time) / PERIOD_NS));
    check(hold_rise > arm_fall && near(hold_rise, fold_fall), $sformatf("%s: HOLD rose at E%.3f", label, (hold_rise - fire_time) / PERIOD_NS));
    gate_closed(label);
  endtask

  // SCENARIOS
  task automatic nine_stops(input real first, input string label);
    start_shot();
    fork
      for (int i = 0; i < 9; i++)
        stop_at(first + 50.0 * i + 0.4631 * i, label);
    join
    end_shot(label);
  endtask

  task automatic report;
    $display("slowest_release_ns = %.3f", slowest_release);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  real SPREAD_FROM [3] = '{0.3, 64.0 * PERIOD_NS - 180.0, 128.0 * PERIOD_NS - 413.0};

  initial begin
    void'($urandom(seed));
    #0.1 RST_N = 1'b0;
    #3.2 RST_N = 1'b1;
    #0.1;
    check(DLL_RST === 1'b0, "DLL_RST not released with RST_N");
    check(!$isunknown({HOLD, ARM, CLEAR, FOLD_EN, LASER, WORD, VALID}), "unknown output after reset");

    nine_stops(5.0, "nine stops");

    // Stops from the start, the middle and the end of the window.
    foreach (SPREAD_FROM[s]) begin
      start_shot();
      fork
        for (int i = 0; i < 9; i++)
          stop_at(SPREAD_FROM[s] + 45.0 * i + 0.4719 * i, "spread");
      join
      end_shot("spread");
    end

    // Window ends.
    start_shot();
    fork
      stop_at(-3.5, "dark count before the fire edge");
      stop_at(127.0 * PERIOD_NS + 4.1, "last period");
    join
    end_shot("window ends");

    start_shot();
    fork
      stop_at(0.2, "first period");
      stop_at(128.0 * PERIOD_NS + 0.1, "after the window");
    join
    end_shot("window ends");

    for (real late = 0.5; late < 1.6; late += 0.5) begin
      start_shot();
      stop_at(128.0 * PERIOD_NS + late, "after the window");
      end_shot("window ends");
    end

    // A hit late in period 127 keeps the clock running past the window, and
    // the next shot starts as usual.
    start_shot();
    stop_at(127.9 * PERIOD_NS, "period 127.9");
    end_shot("late hit");
    start_shot();
    stop_at(10.0, "after a late hit");
    end_shot("after a late hit");

    // DET just before ARM falls and HIT one nanosecond after it.
    hit_delay = 1.0;
    start_shot();
    stop_at(129.0 * PERIOD_NS - 0.2, "HIT after ARM fell");
    end_shot("HIT after ARM fell");
    hit_delay = 0.0;
    start_shot();
    stop_at(10.0, "after a dropped hit");
    end_shot("after a dropped hit");

    // Ready 40 ns after a hit, and CLEAR held through a long detection.
    start_shot();
    fork
      stop_at(20.0, "ready");
      stop_at(60.0, "ready");
      stop_at(100.0, "ready");
      begin
        #(planned_fire + 149.0 - $realtime);
        det_width = 25.0;
        stop_at(150.0, "long detection");
        det_width = DET_NS;
      end
    join
    end_shot("ready");

    // A SHOT during a shot is ignored.
    start_shot();
    fork
      stop_at(33.0, "second SHOT");
      begin
        #(planned_fire + 200.0 - $realtime);
        SHOT = 1'b1;
        #(PERIOD_NS) SHOT = 1'b0;
      end
    join
    end_shot("second SHOT");
    #(20 * PERIOD_NS);
    check(!FOLD_EN && HOLD && lasers == 1, "a SHOT during a shot started another");

    // Random stops at both ends of the range of c.
    for (int shot = 0; shot < 12; shot++) begin
      c_value = shot % 3 == 0 ? 0.15 : shot % 3 == 1 ? 0.85 : C_NOMINAL;
      start_shot();
      fork
        for (int i = 0; i < 10; i++)
          stop_at(-2.0 + 52.0 * i + ($urandom % 100000) * 0.00009, "random");
      join
      end_shot("random");
    end

    report();
  end

  // WATCHDOG
  // A channel that never returns to idle stalls the sequence, so the bench
  // stops itself and counts the stall as a failure.
  initial begin
    #(40000.0);
    check(1'b0, "the sequence stalled");
    report();
  end

endmodule
