// Time model of what the analog blocks hand the logic, in the fold frame.
package fold_model;

  localparam real PERIOD_NS = 1000.0 / 240.0;
  localparam real TAU_NS    = PERIOD_NS / 16.0;
  localparam real LSB_NS    = PERIOD_NS / 512.0;

  // Phases are absolute, in tau, from fold edge 0 of period 0.
  function automatic int floor_int(input real x);
    return $rtoi($floor(x));
  endfunction

  function automatic int wrap16(input int x);
    return ((x % 16) + 16) % 16;
  endfunction

  // Sample i of the bank at start + i * span / 32. FOLD_P is high in even
  // intervals, and the levels follow from
  // the fold edges inside the window, and the sample nearest each edge is
  // drawn at random when bubbles are on.
  function automatic logic [31:0] fine_samples(input real start, input real span, input bit bubbles);
    real step = span / 32.0;
    int  first = $rtoi($floor(start));
    logic [31:0] samples = first[0] ? 32'h0 : 32'hffff_ffff;
    for (int fold_edge = first + 1; fold_edge <= first + 2; fold_edge++) begin
      real samples_before = (fold_edge - start) / step;
      int  after = $rtoi($ceil(samples_before));
      int  nearest = $rtoi($floor(samples_before + 0.5));
      if (after < 32)
        samples ^= 32'hffff_ffff << after;
      if (bubbles && nearest < 32)
        samples[nearest] = logic'($urandom & 1);
    end
    return samples;
  endfunction

  // Arbiter k is high while the sampling instant lies in (k, k + 8). Near a
  // crossing, both arbiters of that pair are drawn at random when bubbles are on.
  function automatic logic [15:0] coarse_code(input int interval);
    logic [31:0] doubled = {16'h00ff, 16'h00ff};
    return 16'((doubled << (((interval - 7) % 16 + 16) % 16)) >> 16);
  endfunction

  function automatic logic [15:0] coarse_samples(input real phase, input bit bubbles);
    logic [15:0] code = coarse_code(wrap16(floor_int(phase)));
    real distance = phase - $floor(phase + 0.5);
    int crossing = wrap16(floor_int(phase + 0.5));
    if (bubbles && distance < 0.03 && distance > -0.03) begin
      code[crossing] = logic'($urandom & 1);
      code[(crossing + 8) % 16] = logic'($urandom & 1);
    end
    return code;
  endfunction

  // Captured counts. The rising count becomes n at x_rise + x_fraction in
  // period n, and the falling count becomes n + 1 eight intervals later.
  // Within one interval of a change either neighbour may be captured.
  function automatic logic [7:0] captured(input real phase, input real change, input int after, input bit bubbles);
    real  periods = (phase - change) / 16.0;
    real  distance = 16.0 * (periods - $floor(periods + 0.5));
    logic [7:0] count = 8'($rtoi($floor(periods)) + after);
    if (bubbles && distance < 1.0 && distance > -1.0 && ($urandom & 1))
      count = distance > 0.0 ? count - 8'd1 : count + 8'd1;
    return count ^ (count >> 1);
  endfunction

  function automatic logic [7:0] rise_count(input real phase, input int x_rise, input real x_fraction, input bit bubbles);
    return captured(phase, x_rise + x_fraction, 0, bubbles);
  endfunction

  function automatic logic [7:0] fall_count(input real phase, input int x_rise, input real x_fraction, input bit bubbles);
    return captured(phase, x_rise + 8 + x_fraction, 1, bubbles);
  endfunction

endpackage
