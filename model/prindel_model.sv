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
  localparam int  LEVELS = 7;        // gain table, 0.6 to 1.2 V
  localparam int  SAMPLE_LEVELS = 5; // sampling table, -1 to +1 of full scale
  localparam int  STEPS = 201;       // summing-node error table over |y| <= 1

  // Parameters, ideal unless a file gives them
  real a1, a2, b2;                            // Cs1/Cf1, Cs2/Cf2, Cd2/Cs2
  real node1, node2;                          // summing-node capacitance over Cf, less Cf
  real gain [0:3][0:LEVELS-1];                // int1 p, int1 n, int2 p, int2 n
  real sample_table [0:1][0:SAMPLE_LEVELS-1]; // after vrefp, after vrefn
  real settle1;
  real leak1;
  real offset1;
  real noise1;
  integer seed;
  int  chop_period;                           // cycles, 0 for no chopping
  real chop_loss;                             // share of y1 lost at each chop transition

  // Summing-node error against state, x(y) in units of the reference
  real error [0:1][0:STEPS-1];

  // States
  real y1, y2, u_held;
  int  v, v_last;
  int  chop_count;
  real chop_sign;
  int  decisions_fd, anchors_fd;
  logic started;

  // Gain of one side at an output level, linear between table points
  function automatic real side_gain(input int side, input real level);
    real position;
    int  index;
    position = (level - 0.6) / 0.1;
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
    dy = 2.0 / (STEPS - 1);
    error[stage][middle] = 0.0;
    for (int k = middle + 1; k < STEPS; k++) begin
      y = (k - middle - 0.5) * dy;
      slope = 1.0 / side_gain(2 * stage, 0.9 + HALF_SWING * y) + 1.0 / side_gain(2 * stage + 1, 0.9 - HALF_SWING * y);
      error[stage][k] = error[stage][k-1] - 0.5 * slope * dy;
      error[stage][2*middle-k] = -error[stage][k];
    end
  endtask

  function automatic real lookup(input int stage, input real y);
    real position;
    int  index;
    position = (y + 1.0) * (STEPS - 1) / 2.0;
    index = $floor(position);
    if (index < 0) index = 0;
    if (index > STEPS - 2) index = STEPS - 2;
    return error[stage][index] + (position - index) * (error[stage][index+1] - error[stage][index]);
  endfunction

  // Sampling error of Cs1 at a level, after the reference of the previous decision
  function automatic real sample_error(input real u, input int previous);
    real position, low, high;
    int  index, after;
    position = (u + 1.0) * (SAMPLE_LEVELS - 1) / 2.0;
    if (position < 0.0) position = 0.0;
    if (position > SAMPLE_LEVELS - 1) position = SAMPLE_LEVELS - 1;
    index = $floor(position);
    if (index > SAMPLE_LEVELS - 2) index = SAMPLE_LEVELS - 2;
    after = (previous > 0) ? 0 : 1;
    low = sample_table[after][index];
    high = sample_table[after][index+1];
    return low + (position - index) * (high - low);
  endfunction

  // One delaying integration with finite gain: charge on the summing node is kept
  function automatic real integrate(input int stage, input real y, input real step,
                                    input real node, input real settle);
    real target;
    target = y + step;
    for (int pass = 0; pass < 4; pass++)
      target = y + step + (1.0 + node) * lookup(stage, target) - lookup(stage, y);
    return y + (1.0 - settle) * (target - y);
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
    for (int after = 0; after < 2; after++)
      for (int k = 0; k < SAMPLE_LEVELS; k++) sample_table[after][k] = 0.0;
    a1 = 0.25; a2 = 0.5; b2 = 0.5; node1 = 0.375; node2 = 0.875;
    settle1 = 0.0; leak1 = 0.0; offset1 = 0.0; noise1 = 0.0; seed = 1;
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
        else if (name == "settle1") settle1 = value;
        else if (name == "leak1") leak1 = value;
        else if (name == "offset1") offset1 = value;
        else if (name == "noise1") noise1 = value;
        else if (name == "seed") seed = $rtoi(value);
        else if (name == "chop_period") chop_period = $rtoi(value);
        else if (name == "chop_loss") chop_loss = value;
        else if ($sscanf(name, "gain1_p%d", index) == 1) gain[0][index] = value;
        else if ($sscanf(name, "gain1_n%d", index) == 1) gain[1][index] = value;
        else if ($sscanf(name, "gain2_p%d", index) == 1) gain[2][index] = value;
        else if ($sscanf(name, "gain2_n%d", index) == 1) gain[3][index] = value;
        else if ($sscanf(name, "sample_p%d", index) == 1) sample_table[0][index] = value;
        else if ($sscanf(name, "sample_n%d", index) == 1) sample_table[1][index] = value;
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
    y1 = 0.0; y2 = 0.0; u_held = 0.0; v = -1; v_last = -1; bitstream = 1'b0; started = 1'b0;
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
    u_held = u + sample_error(u, v_last) + chop_sign * offset1 + noise1 * gaussian();
    if (anchors_fd != 0)
      if ($fscanf(anchors_fd, "%f %f\n", y1, y2) != 2) $fatal(1, "prindel_model: states ran out");
    y1_held = y1;
    if (rst) begin
      y1 = 0.0;
      y2 = 0.0;
    end else begin
      step1 = a1 * (u_held - v);
      y1 = integrate(0, y1, step1, node1, settle1) * (1.0 - leak1);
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
