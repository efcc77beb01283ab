// Prindel controller reset test
`timescale 1ns/1ps

module prindel_ctrl_reset_tb;

  localparam real PERIOD = 625.0;
  localparam int SEED = 1729;
  localparam int RUNS = 400;
  localparam int REPORT_LIMIT = 10;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic core_bit = 1'bx;
  logic dout, ready, over;

  int seed = SEED;
  int failures = 0;
  int samples = 0;
  int resets = 0;
  bit started = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  prindel_ctrl dut (.clk(clk), .rst(rst), .bitstream(core_bit), .dout(dout), .ready(ready), .over(over));

  // Icarus misreads $isunknown of a concatenation, so each output is tested alone.
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // check every output
  task automatic check(input string where);
    samples++;
    if (unknown(dout) || unknown(ready) || unknown(over)) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("reset_tb FAIL %s: dout %b, ready %b, over %b at %0t ps", where, dout, ready, over, $time);
    end
  endtask

  // start checking at the first clock edge of reset
  initial begin
    @(posedge clk);
    started = 1'b1;
  end

  // sample at both clock edges, at every output change and every 25 ns
  always @(posedge clk) if (started) #1 check("rising_edge");
  always @(negedge clk) if (started) #1 check("falling_edge");
  always @(dout or ready or over) if (started) #0 check("output_change");
  always #25 if (started) check("grid");

  // drive a random bit 20 ns after each rising edge, as the core does
  always @(posedge clk) if (started) core_bit <= #20 1'($urandom(seed) % 2);

  initial begin
    int run_cycles, reset_ns, offset_ps;

    $display("reset_tb case start: reset high from time zero, bitstream unknown");
    repeat (3) @(posedge clk);

    for (int n = 0; n < RUNS; n++) begin
      // release at a random point in the cycle
      offset_ps = $urandom(seed) % 625000;
      #(offset_ps * 1ps) rst = 1'b0;

      // run a random number of cycles
      run_cycles = $urandom(seed) % 300;
      repeat (run_cycles) @(posedge clk);

      // assert for a random time, from a glitch to several cycles
      offset_ps = $urandom(seed) % 625000;
      #(offset_ps * 1ps) rst = 1'b1;
      resets++;
      reset_ns = 1 + $urandom(seed) % 3000;
      #(reset_ns * 1ns);
    end

    rst = 1'b0;
    repeat (200) @(posedge clk);
    $display("reset_tb case random: %0d resets, %0d samples", resets, samples);
    $display("reset_tb done: %0d failures", failures);
    $finish;
  end

endmodule
