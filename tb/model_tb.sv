// Model record bench
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 625.0;
  localparam real PI = 3.14159265358979;

  logic clk, rst, bitstream;
  real  vinp, vinn, vrefp, vrefn;
  real  amplitude, offset, phase, frequency, burst_level;
  int   cycles, first, tone_bin, bits_fd, states_fd, burst_from, burst_cycles;
  string bits_path, states_path;

  prindel_model dut (.clk, .rst, .vinp, .vinn, .vrefp, .vrefn, .bitstream);

  // Read the record
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
    if (!$value$plusargs("first=%d", first)) first = 64;
    if (first < 1) $fatal(1, "model_tb: the first recorded cycle is 1 or later");
    if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("dc=%f", offset)) offset = 0.0;
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    if (!$value$plusargs("burst_from=%d", burst_from)) burst_from = 0;
    if (!$value$plusargs("burst_cycles=%d", burst_cycles)) burst_cycles = 0;
    if (!$value$plusargs("burst_level=%f", burst_level)) burst_level = 0.0;
    if (!$value$plusargs("bits=%s", bits_path)) bits_path = "bits.txt";
    states_fd = 0;
    if ($value$plusargs("states=%s", states_path)) states_fd = $fopen(states_path, "w");
    bits_fd = $fopen(bits_path, "w");
    if (bits_fd == 0) $fatal(1, "model_tb: cannot write %s", bits_path);
    frequency = tone_bin / (cycles * PERIOD);
    $display("model_tb: %0d cycles from cycle %0d, bin %0d, amplitude %g, dc %g", cycles, first, tone_bin, amplitude, offset);
  end

  // Clock rising at each kT from T, reset released in phi1 of cycle 1
  initial begin
    clk = 1'b0;
    rst = 1'b1;
    vrefp = 1.3;
    vrefn = 0.5;
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(PERIOD + 100) rst = 1'b0;
  end

  // Input at the coming end of phi1, 0.4 V a side at full scale, the burst level in cycles of the burst
  always @(posedge clk) begin
    real u;
    int  cycle;
    cycle = $rtoi($realtime / PERIOD + 0.5);
    u = offset + amplitude * $sin(2.0 * PI * frequency * ($realtime + PERIOD / 2) + phase * PI / 180.0);
    if (cycle >= burst_from && cycle < burst_from + burst_cycles) u = burst_level;
    vinp = 0.9 + 0.4 * u;
    vinn = 0.9 - 0.4 * u;
  end

  // Record states at each phi1 and bits once valid, cycle k rising at kT
  initial begin
    repeat (first - 1) @(posedge clk);
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      if (states_fd != 0) $fdisplay(states_fd, "%.9e %.9e", dut.y1, dut.y2);
      #30 $fdisplay(bits_fd, "%0d", bitstream);
    end
    $fclose(bits_fd);
    if (states_fd != 0) $fclose(states_fd);
    $display("model_tb: done");
    $finish;
  end

endmodule
