// Prindel real-number model
`timescale 1ns/1ps

module prindel_model (
  input  logic clk,
  input  logic rst,
  input  real  vinp,
  input  real  vinn,
  input  real  vrefp,
  input  real  vrefn,
  output logic bitstream
);

  localparam real HALF_SWING = 0.4;  // volts a side for y = 1
  localparam real MIDDLE = 0.9;      // output common mode
  localparam int  LEVELS = 17;       // gain table over the span of gain 1 and more
  localparam int  SAMPLE_LEVELS = 9; // sampling table, -1 to +1 of full scale
  localparam int  SIZES = 4;         // settling table, u - v of 0.25 to 2
  localparam int  TRACK_LEVELS = 15; // tracking table, -0.875 to +0.875 of full scale
  localparam real Y_LIMIT = 2.75;    // error table over |y| <= 2.75, -0.2 to 2.0 V a side
  localparam int  STEPS = 551;

  // Parameters, ideal unless a file gives them
  real a1, a2, b2;                            // Cs1/Cf1, Cs2/Cf2, Cd2/Cs2
  real node1, node2;                          // summing-node capacitance over Cf, less Cf
  real gain [0:3][0:LEVELS-1];                // int1 p, int1 n, int2 p, int2 n
  real rail_low [0:3], rail_high [0:3];       // output levels where each side stops
  real span_low [0:3], span_high [0:3];       // output levels where each side's gain falls to 1
  real sample_table [0:1][0:SAMPLE_LEVELS-1]; // after vrefp, after vrefn
  real settle_table [0:SIZES-1];              // share of the step left, by step size
  real track_table [0:TRACK_LEVELS-1];        // lag of Cs1's plates behind the input, cycles
  real sample_at [0:SAMPLE_LEVELS-1];         // levels of the sampling table
  real size_at [0:SIZES-1];                   // |u - v| of the settling table
  real leak1;
  real offset1;
  real noise1;
  integer seed;
  int  chop_period;                           // cycles, 0 for no chopping
  real chop_loss;                             // share of y1 lost at each chop transition

  // Summing-node error against state, x(y) in units of the reference, and state limits
  real error [0:1][0:STEPS-1];
  real y_low [0:1], y_high [0:1];

  // States
  real y1, y2, u_held, u_last;
  int  v, v_last;
  int  chop_count;
  real chop_sign;
  int  decisions_fd, anchors_fd;
  logic started, sampled;

  // Gain of one side at an output level, linear between table points
  // Between the span's ends and the rails the end value, a gain of about 1, is kept.
  function automatic real side_gain(input int side, input real level);
    real position;
    int  index;
    position = (level - span_low[side]) / (span_high[side] - span_low[side]) * (LEVELS - 1);
    if (position <= 0.0) return gain[side][0];
    if (position >= LEVELS - 1) return gain[side][LEVELS-1];
    index = $floor(position);
    return gain[side][index] + (position - index) * (gain[side][index+1] - gain[side][index]);
  endfunction

  // Differential summing-node error: each side's input moves by the integral of dy/A
  task automatic build_error(input int stage);
    real dy, y, slope;
    int  middle;
    middle = (STEPS - 1) / 2;
    dy = 2.0 * Y_LIMIT / (STEPS - 1);
    error[stage][middle] = 0.0;
    for (int k = middle + 1; k < STEPS; k++) begin
      y = (k - middle - 0.5) * dy;
      slope = 1.0 / side_gain(2 * stage, MIDDLE + HALF_SWING * y) + 1.0 / side_gain(2 * stage + 1, MIDDLE - HALF_SWING * y);
      error[stage][k] = error[stage][k-1] - 0.5 * slope * dy;
      error[stage][2*middle-k] = -error[stage][k];
    end

    // Either side stops at its rails, so y stops where the first of them does
    y_high[stage] = (rail_high[2*stage] - MIDDLE) / HALF_SWING;
    if ((MIDDLE - rail_low[2*stage+1]) / HALF_SWING < y_high[stage])
      y_high[stage] = (MIDDLE - rail_low[2*stage+1]) / HALF_SWING;
    y_low[stage] = (rail_low[2*stage] - MIDDLE) / HALF_SWING;
    if ((MIDDLE - rail_high[2*stage+1]) / HALF_SWING > y_low[stage])
      y_low[stage] = (MIDDLE - rail_high[2*stage+1]) / HALF_SWING;
  endtask

  function automatic real lookup(input int stage, input real y);
    real position;
    int  index;
    position = (y + Y_LIMIT) * (STEPS - 1) / (2.0 * Y_LIMIT);
    index = $floor(position);
    if (index < 0) index = 0;
    if (index > STEPS - 2) index = STEPS - 2;
    return error[stage][index] + (position - index) * (error[stage][index+1] - error[stage][index]);
  endfunction

  // Error of the charge held on Cs1 at a level, after the reference of the previous decision
  function automatic real sample_error(input real u, input int previous);
    real share, low, high;
    int  index, after;
    after = (previous > 0) ? 0 : 1;
    if (u <= sample_at[0]) return sample_table[after][0];
    if (u >= sample_at[SAMPLE_LEVELS-1]) return sample_table[after][SAMPLE_LEVELS-1];
    index = 0;
    while (u > sample_at[index+1]) index++;
    share = (u - sample_at[index]) / (sample_at[index+1] - sample_at[index]);
    low = sample_table[after][index];
    high = sample_table[after][index+1];
    return low + share * (high - low);
  endfunction

  // Lag of the bottom plates behind a moving input at a level, linear between table points
  function automatic real track_lag(input real u);
    real position;
    int  index;
    position = (u + 0.875) / 0.125;
    if (position <= 0.0) return track_table[0];
    if (position >= TRACK_LEVELS - 1) return track_table[TRACK_LEVELS-1];
    index = $floor(position);
    return track_table[index] + (position - index) * (track_table[index+1] - track_table[index]);
  endfunction

  // Share of an integration step left at the phi2e close, by the step's size |u - v|
  function automatic real settle_share(input real size);
    int index;
    if (size <= size_at[0]) return settle_table[0];
    if (size >= size_at[SIZES-1]) return settle_table[SIZES-1];
    index = 0;
    while (size > size_at[index+1]) index++;
    return settle_table[index] + (size - size_at[index]) / (size_at[index+1] - size_at[index])
           * (settle_table[index+1] - settle_table[index]);
  endfunction

  // Charge balance of one integration: zero at the settled output
  function automatic real balance(input int stage, input real y, input real step,
                                  input real node, input real target);
    return target - y - step - (1.0 + node) * lookup(stage, target) + lookup(stage, y);
  endfunction

  // One delaying integration with finite gain: charge on the summing node is kept
  function automatic real integrate(input int stage, input real y, input real step,
                                    input real node, input real settle);
    real target, low, high, middle, last;
    target = y + step;
    last = target;
    for (int pass = 0; pass < 4; pass++) begin
      last = target;
      target = y + step + (1.0 + node) * lookup(stage, target) - lookup(stage, y);
    end

    // Near the rails the gain falls below 1 + node and the passes above diverge, so the
    // balance, which rises with the target, is solved by bisection there instead.
    if (target - last > 1.0e-6 || last - target > 1.0e-6) begin
      low = -Y_LIMIT;
      high = Y_LIMIT;
      for (int pass = 0; pass < 60; pass++) begin
        middle = 0.5 * (low + high);
        if (balance(stage, y, step, node, middle) > 0.0) high = middle;
        else low = middle;
      end
      target = 0.5 * (low + high);
    end
    target = y + (1.0 - settle) * (target - y);
    if (target > y_high[stage]) target = y_high[stage];
    if (target < y_low[stage]) target = y_low[stage];
    return target;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Load parameters
  initial begin
    string path, name;
    real value;
    integer fd, count, index;
    for (int side = 0; side < 4; side++)
      for (int k = 0; k < LEVELS; k++) gain[side][k] = 1.0e9;
    for (int side = 0; side < 4; side++) begin
      rail_low[side] = 0.0;
      rail_high[side] = 1.8;
      span_low[side] = 0.0;
      span_high[side] = 1.8;
    end
    for (int after = 0; after < 2; after++)
      for (int k = 0; k < SAMPLE_LEVELS; k++) sample_table[after][k] = 0.0;
    for (int k = 0; k < SIZES; k++) settle_table[k] = 0.0;
    for (int k = 0; k < TRACK_LEVELS; k++) track_table[k] = 0.0;
    sample_at = '{-1.0, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 1.0};
    size_at = '{0.25, 0.5, 1.0, 2.0};
    a1 = 0.25; a2 = 0.5; b2 = 0.5; node1 = 0.375; node2 = 0.875;
    leak1 = 0.0; offset1 = 0.0; noise1 = 0.0; seed = 1;
    chop_period = 0; chop_loss = 0.0;

    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "prindel_model: cannot open %s", path);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "prindel_model: unreadable line in %s", path);
        if (name == "a1") a1 = value;
        else if (name == "a2") a2 = value;
        else if (name == "b2") b2 = value;
        else if (name == "node1") node1 = value;
        else if (name == "node2") node2 = value;
        else if (name == "leak1") leak1 = value;
        else if (name == "offset1") offset1 = value;
        else if (name == "noise1") noise1 = value;
        else if (name == "seed") seed = $rtoi(value);
        else if (name == "chop_period") chop_period = $rtoi(value);
        else if (name == "chop_loss") chop_loss = value;
        else if (name == "span1_p_low") span_low[0] = value;
        else if (name == "span1_p_high") span_high[0] = value;
        else if (name == "span1_n_low") span_low[1] = value;
        else if (name == "span1_n_high") span_high[1] = value;
        else if (name == "span2_p_low") span_low[2] = value;
        else if (name == "span2_p_high") span_high[2] = value;
        else if (name == "span2_n_low") span_low[3] = value;
        else if (name == "span2_n_high") span_high[3] = value;
        else if (name == "rail1_p_low") rail_low[0] = value;
        else if (name == "rail1_p_high") rail_high[0] = value;
        else if (name == "rail1_n_low") rail_low[1] = value;
        else if (name == "rail1_n_high") rail_high[1] = value;
        else if (name == "rail2_p_low") rail_low[2] = value;
        else if (name == "rail2_p_high") rail_high[2] = value;
        else if (name == "rail2_n_low") rail_low[3] = value;
        else if (name == "rail2_n_high") rail_high[3] = value;
        else if ($sscanf(name, "settle1_%d", index) == 1 && index >= 0 && index < SIZES) settle_table[index] = value;
        else if ($sscanf(name, "track_%d", index) == 1 && index >= 0 && index < TRACK_LEVELS) track_table[index] = value;
        else if ($sscanf(name, "gain1_p%d", index) == 1 && index >= 0 && index < LEVELS) gain[0][index] = value;
        else if ($sscanf(name, "gain1_n%d", index) == 1 && index >= 0 && index < LEVELS) gain[1][index] = value;
        else if ($sscanf(name, "gain2_p%d", index) == 1 && index >= 0 && index < LEVELS) gain[2][index] = value;
        else if ($sscanf(name, "gain2_n%d", index) == 1 && index >= 0 && index < LEVELS) gain[3][index] = value;
        else if ($sscanf(name, "sample_p%d", index) == 1 && index >= 0 && index < SAMPLE_LEVELS) sample_table[0][index] = value;
        else if ($sscanf(name, "sample_n%d", index) == 1 && index >= 0 && index < SAMPLE_LEVELS) sample_table[1][index] = value;
        else $fatal(1, "prindel_model: unknown parameter %s", name);
      end
      $fclose(fd);
    end
    if (chop_period < 0 || chop_period % 2 != 0) $fatal(1, "prindel_model: chop_period %0d is not even", chop_period);
    build_error(0);
    build_error(1);

    // Decisions from a file replace the comparator, and states from a file restart
    // both integrators every cycle, for a one-step comparison with the transistors
    decisions_fd = 0;
    anchors_fd = 0;
    if ($value$plusargs("decisions=%s", path)) begin
      decisions_fd = $fopen(path, "r");
      if (decisions_fd == 0) $fatal(1, "prindel_model: cannot open %s", path);
    end
    if ($value$plusargs("anchors=%s", path)) begin
      anchors_fd = $fopen(path, "r");
      if (anchors_fd == 0) $fatal(1, "prindel_model: cannot open %s", path);
    end
  end

  initial begin
    y1 = 0.0; y2 = 0.0; u_held = 0.0; u_last = 0.0; sampled = 1'b0; v = -1; v_last = -1; bitstream = 1'b0; started = 1'b0;
    chop_count = 0; chop_sign = 1.0;
  end

  // Decide at phi1, bit valid 20 ns later
  always @(posedge clk) begin
    int read_bit;
    started = 1'b1;
    v_last = v;
    if (decisions_fd != 0) begin
      if ($fscanf(decisions_fd, "%d\n", read_bit) != 1) $fatal(1, "prindel_model: decisions ran out");
      v = read_bit ? 1 : -1;
    end else begin
      v = (y2 > 0.0) ? 1 : -1;
    end
    #20 bitstream = (v > 0);
  end

  // Sample at the end of phi1, then both integrations of phi2, from the first decision on
  always @(negedge clk) if (started) begin
    real reference, u, step1, step2, y1_held;
    reference = vrefp - vrefn;
    u = (vinp - vinn) / reference;

    // The plates lag a moving input, and the input's change since the last sample stands
    // for its slope a cycle. A step between samples is taken as a slope too, for one cycle.
    if (!sampled) u_last = u;
    sampled = 1'b1;
    u_held = u + sample_error(u, v_last) - track_lag(u) * (u - u_last) + chop_sign * offset1 + noise1 * gaussian();
    u_last = u;
    if (anchors_fd != 0)
      if ($fscanf(anchors_fd, "%f %f\n", y1, y2) != 2) $fatal(1, "prindel_model: states ran out");
    y1_held = y1;
    if (rst) begin
      y1 = 0.0;
      y2 = 0.0;
    end else begin
      step1 = a1 * (u_held - v);
      y1 = integrate(0, y1, step1, node1, settle_share(u_held > v ? u_held - v : v - u_held)) * (1.0 - leak1);
      step2 = a2 * (y1_held - b2 * v);
      y2 = integrate(1, y2, step2, node2, 0.0);
    end

    // Chop transition in the gap after phi2: the arriving inverters take part of y1
    if (rst) begin
      chop_count = 0;
      chop_sign = 1.0;
    end else if (chop_period > 0 && ++chop_count % (chop_period / 2) == 0) begin
      chop_sign = -chop_sign;
      y1 = y1 * (1.0 - chop_loss);
    end
  end

endmodule
