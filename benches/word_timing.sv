// Arrival words of cunal_logic for photons around the fire edge, mid-window and at the window's end.
`timescale 1ns / 1fs

module word_timing;

  parameter int X_RISE      = 0;
  parameter int FINE_OFFSET = 0;

  localparam real PERIOD    = 1000.0 / 240.0;
  localparam real TAU       = PERIOD / 16.0;
  localparam real LSB       = PERIOD / 512.0;
  localparam real DET_WIDTH = 5.0;
  localparam real SETTLE    = 2.0;     // arbiters undefined this long after HIT
  localparam real COARSE    = 0.02;    // coarse decision error, either sign

  // CHANNEL DELAYS
  // Times in ns. The count delays run from a CLK_BUF edge to a changed count
  // at the capture flops, less HIT to the capture flops; the bench is run at
  // each count's earliest change less hold and at its latest plus setup.
  real clock_to_p0, det_delay, hit_delay, sample_delay, window_offset;
  real rise_delay, fall_delay, shift;
  int  shots;

  logic        clock = 1'b0, logic_clock = 1'b0;
  logic        RST_N = 1'bx, SHOT = 1'b0, HIT = 1'b0, logic_hit = 1'b0, DET = 1'b0;
  logic [15:0] ARBC = 'x;
  logic [31:0] ARBF = 'x;
  wire         HOLD, ARM, CLEAR, FOLD_EN, DLL_RST, LASER, VALID;
  wire  [15:0] WORD;

  cunal_logic #(.X_RISE(X_RISE), .FINE_OFFSET(FINE_OFFSET)) dut (
    .CLK_BUF (logic_clock),
    .HIT     (logic_hit),
    .*
  );

  // CLOCKS
  // CLK_BUF rises at PERIOD / 2 + n PERIOD. The logic sees its edges after
  // the count delays, and HIT after shift, which keeps every delay positive.
  // Each edge is placed from time zero, because a delay of PERIOD / 2 rounded
  // to the time precision would drift by 3 LSB over the sweep.
  int half_periods = 0;

  always begin
    half_periods++;
    #(half_periods * PERIOD / 2.0 - $realtime);
    clock = ~clock;
  end
  always @(posedge clock) logic_clock <= #(rise_delay + shift) 1'b1;
  always @(negedge clock) logic_clock <= #(fall_delay + shift) 1'b0;
  always @(HIT) logic_hit <= #(shift) HIT;

  function automatic real phase(input real moment);
    real cycles = (moment - PERIOD / 2.0 - clock_to_p0) / PERIOD;
    return 16.0 * (cycles - $floor(cycles));
  endfunction

  // FRONT END AND HIT LATCH
  // The latch takes ARM on DET's rising edge and holds HIT until CLEAR.
  int  photon_count = 0;
  int  last_hit = -1;
  bit  armed [$];
  int  valids [$];
  int  words [$];
  real times [$];
  real fire = 0.0;

  task automatic photon(input real moment);
    int index = photon_count++;
    armed.push_back(1'b0);
    valids.push_back(0);
    words.push_back(-1);
    times.push_back(moment - fire);
    #(moment - $realtime);
    if (HOLD || DET)
      return;
    #(det_delay);
    DET = 1'b1;
    DET <= #(DET_WIDTH) 1'b0;
    if (ARM && !CLEAR && !HIT) begin
      armed[index] = 1'b1;
      #(hit_delay - det_delay);
      last_hit = index;
      HIT = 1'b1;
    end
  endtask

  always @(posedge CLEAR) HIT = 1'b0;

  // ARBITERS
  // Coarse arbiter k reads 1 while the sampling instant lies in intervals k
  // to k + 7 of P0's frame, read COARSE early or late on alternate photons
  // so that stops near a crossing get the neighbouring interval. The fold is
  // high in even intervals, and the fine samples are ideal steps of one LSB
  // from the window start.
  always @(posedge HIT) begin : arbiters
    real sample, start;
    int interval;
    logic [15:0] coarse;
    logic [31:0] fine;
    sample = $realtime + sample_delay;
    start = sample - window_offset;
    interval = $rtoi($floor(phase(sample + (last_hit % 2 ? COARSE : -COARSE))));
    for (int k = 0; k < 16; k++)
      coarse[k] = ((interval - k + 16) % 16) < 8;
    for (int i = 0; i < 32; i++)
      fine[i] = ($rtoi($floor(phase(start + i * LSB))) % 2) == 0;
    ARBC = 'x;
    ARBF = 'x;
    #(SETTLE);
    if (HIT) begin
      ARBC = coarse;
      ARBF = fine;
    end
  end

  always @(posedge CLEAR) begin
    ARBC = 'x;
    ARBF = 'x;
  end

  // WORDS
  // A word belongs to the last photon that raised HIT.
  // WORD and VALID change in one time step, so WORD is read 0.1 ns later.
  always @(posedge VALID) begin
    #0.1;
    if (last_hit < 0)
      $display("ERROR VALID with no hit at %.3f ns", $realtime);
    else begin
      if (valids[last_hit] == 0)
        words[last_hit] = WORD;
      valids[last_hit]++;
    end
  end

  // ONE SHOT
  // SHOT is launched 0.3 ns after an edge of the logic's clock and held one
  // period. LASER rises on the eighth logic edge after it, and the fire edge
  // is the CLK_BUF edge that launched LASER.
  real planned;

  always @(posedge LASER) begin
    fire = $realtime - rise_delay - shift;
    if (fire - planned > 0.001 || planned - fire > 0.001)
      $display("ERROR fire edge %.3f ns off the planned one", fire - planned);
  end

  task automatic one_shot(input real first, input real middle, input real last);
    wait (!FOLD_EN && HOLD && !CLEAR && !DET && !HIT);
    @(posedge logic_clock);
    #0.3;
    planned = $realtime - 0.3 + 8.0 * PERIOD - rise_delay - shift;
    fire = planned;
    SHOT = 1'b1;
    fork
      begin
        #(PERIOD) SHOT = 1'b0;
      end
    join_none
    photon(planned + first);
    photon(planned + middle);
    photon(planned + last);
    #(12.0 * PERIOD);
  endtask

  // SWEEP
  real offset;

  initial begin
    $display("x_rise = %0d", X_RISE);
    $display("fine_offset = %0d", FINE_OFFSET);
    if (!$value$plusargs("clock_to_p0=%f", clock_to_p0) || !$value$plusargs("det_delay=%f", det_delay)
        || !$value$plusargs("hit_delay=%f", hit_delay) || !$value$plusargs("sample_delay=%f", sample_delay)
        || !$value$plusargs("window_offset=%f", window_offset) || !$value$plusargs("rise_delay=%f", rise_delay)
        || !$value$plusargs("fall_delay=%f", fall_delay) || !$value$plusargs("shots=%d", shots)) begin
      $display("ERROR missing plusargs");
      $finish;
    end
    if (hit_delay < det_delay || shots < 1 || rise_delay - fall_delay > PERIOD / 4.0
        || fall_delay - rise_delay > PERIOD / 4.0) begin
      $display("ERROR HIT before DET, no shots, or count delays more than a quarter period apart");
      $finish;
    end
    shift = 0.0;
    if (-rise_delay > shift)
      shift = -rise_delay;
    if (-fall_delay > shift)
      shift = -fall_delay;

    fork
      begin
        #(200.0 * PERIOD * (shots + 2));
        $display("ERROR the sweep stalled");
        $finish;
      end
    join_none
    #0.1 RST_N = 1'b0;
    #1.0 RST_N = 1'b1;
    for (int shot = 0; shot < shots; shot++) begin
      offset = 2.0 * PERIOD * (shot + 0.5) / shots;
      one_shot(-PERIOD + offset, 64.0 * PERIOD + offset, 127.0 * PERIOD + offset);
      $display("# shot %0d at %.1f", shot, $realtime);
    end
    wait (!FOLD_EN && HOLD && !CLEAR && !DET && !HIT);
    foreach (times[index])
      $display("photon %.6f %0d %0d %0d", times[index], armed[index], valids[index], words[index]);
    $display("photons = %0d", photon_count);
    $finish;
  end

endmodule
