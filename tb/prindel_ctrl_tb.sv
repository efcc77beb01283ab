// Prindel controller testbench around the model
`timescale 1ns/1ps

module prindel_ctrl_tb;

  localparam real PERIOD = 625.0;
  localparam real COMMON = 0.9;
  localparam real HALF_SCALE = 0.4;
  localparam real PI = 3.14159265358979;
  localparam int WINDOW = 128;
  localparam int HIGH = 124;
  localparam int LOW = 4;
  localparam int SETTLE = 64;
  localparam int OVER_BY = 130;
  localparam int REPORT_LIMIT = 10;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real u = 0.0;
  real vinp, vinn;
  real vrefp = 1.3;
  real vrefn = 0.5;
  logic core_bit;
  logic dout, ready, over;

  assign vinp = COMMON + HALF_SCALE * u;
  assign vinn = COMMON - HALF_SCALE * u;

  always #(PERIOD / 2) clk = ~clk;

  prindel_model model (
    .clk(clk), .rst(rst), .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
    .bitstream(core_bit)
  );

  prindel_ctrl dut (.clk(clk), .rst(rst), .bitstream(core_bit), .dout(dout), .ready(ready), .over(over));

  string name = "start";
  int failures = 0;
  int case_failures = 0;
  int edges = -1;
  int ready_edge = -1;
  int over_edges = 0;
  int over_rises = 0;
  logic over_last = 1'b0;
  int ones_low = WINDOW;
  int ones_high = 0;
  logic captured = 1'b0;
  logic window [$];
  int ones = 0;

  // Icarus misreads $isunknown of a concatenation, so each output is tested alone.
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // count and print a failure
  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (case_failures <= REPORT_LIMIT)
      $display("ctrl_tb FAIL %s: %s (cycle %0d)", name, message, edges);
  endtask

  // capture the core bit as the controller should
  always @(negedge clk) begin
    captured = core_bit;
    #50;
    if (unknown(dout))
      fail("dout unknown");
    else if (rst || edges < 1) begin
      if (dout !== 1'b0) fail("dout not low in reset");
    end else if (dout !== captured)
      fail($sformatf("dout %b, bit at the falling edge %b", dout, captured));
  end

  // follow the release and the window, then check the flags
  always @(posedge clk) begin
    logic expect_ready, expect_over;

    if (rst) begin
      edges = -1;
      window.delete();
      ones = 0;
    end else begin
      edges++;
      if (edges >= 2) begin
        window.push_back(captured);
        ones += captured;
        if (window.size() > WINDOW) ones -= window.pop_front();
      end
    end

    #50;
    expect_ready = !rst && edges >= SETTLE;
    expect_over = !rst && window.size() == WINDOW && (ones >= HIGH || ones <= LOW);

    if (unknown(ready) || unknown(over))
      fail($sformatf("ready %b, over %b unknown", ready, over));
    if (ready !== expect_ready)
      fail($sformatf("ready %b, expected %b", ready, expect_ready));
    if (over !== expect_over)
      fail($sformatf("over %b, expected %b with %0d ones in %0d bits",
                     over, expect_over, ones, window.size()));
    if (ready === 1'b1 && ready_edge < 0)
      ready_edge = edges;
    if (over === 1'b1)
      over_edges++;
    if (window.size() == WINDOW) begin
      if (ones < ones_low) ones_low = ones;
      if (ones > ones_high) ones_high = ones;
    end
    if (over === 1'b1 && over_last !== 1'b1)
      over_rises++;
    over_last = over;
  end

  // start a case with the reset asserted
  task automatic begin_case(input string case_name, input int reset_cycles);
    name = case_name;
    case_failures = 0;
    over_edges = 0;
    over_rises = 0;
    @(posedge clk);
    #5 rst = 1'b1;
    repeat (reset_cycles) @(posedge clk);
    release_reset();
  endtask

  // release the reset just after a rising edge
  task automatic release_reset();
    ready_edge = -1;
    ones_low = WINDOW;
    ones_high = 0;
    #5 rst = 1'b0;
  endtask

  // report the case
  task automatic end_case();
    if (case_failures > REPORT_LIMIT)
      $display("ctrl_tb FAIL %s: %0d more failures not shown", name, case_failures - REPORT_LIMIT);
    $display("ctrl_tb case %s: ready at cycle %0d, %0d to %0d ones in the full window, over set %0d times for %0d cycles, %0d failures",
             name, ready_edge, ones_low, ones_high, over_rises, over_edges, case_failures);
  endtask

  // check that ready rose exactly SETTLE cycles after the release
  task automatic check_ready();
    if (ready_edge != SETTLE)
      fail($sformatf("ready rose at cycle %0d after the release", ready_edge));
  endtask

  // run a DC input that must never raise over
  task automatic quiet_dc(input string case_name, input real level, input int cycles);
    begin_case(case_name, 8);
    u = level;
    repeat (cycles) begin
      @(posedge clk);
      #60 if (over !== 1'b0) fail("over set at an input inside the range");
    end
    check_ready();
    end_case();
  endtask

  // run a DC input beyond the range, which must raise over by OVER_BY
  task automatic overload_dc(input string case_name, input real level, input int cycles);
    begin_case(case_name, 8);
    u = level;
    repeat (cycles) begin
      @(posedge clk);
      #60 if (edges == OVER_BY && over !== 1'b1) fail($sformatf("over not set by cycle %0d", OVER_BY));
    end
    check_ready();
    end_case();
  endtask

  // run a sine that must never raise over
  task automatic quiet_sine(input string case_name, input real amplitude, input real frequency,
                            input int cycles);
    begin_case(case_name, 8);
    for (int n = 0; n < cycles; n++) begin
      u = amplitude * $sin(2.0 * PI * frequency * n * PERIOD * 1e-9);
      @(posedge clk);
      #60 if (over !== 1'b0) fail("over set by a sine inside the range");
    end
    u = 0.0;
    check_ready();
    end_case();
  endtask

  // sweep slowly across the over threshold, so over sets and clears
  task automatic ramp(input string case_name, input real start, input real peak, input int cycles);
    begin_case(case_name, 8);
    for (int n = 0; n < cycles; n++) begin
      u = start + (peak - start) * (1.0 - (2.0 * n / cycles - 1.0) * (2.0 * n / cycles - 1.0));
      @(posedge clk);
    end
    u = 0.0;
    check_ready();
    end_case();
  endtask

  // assert the reset again while running, then release it
  task automatic rerun(input string case_name, input real level, input int first_cycles,
                       input int reset_cycles, input int cycles);
    begin_case(case_name, 8);
    u = level;
    repeat (first_cycles) @(posedge clk);
    #5 rst = 1'b1;
    repeat (reset_cycles) begin
      @(posedge clk);
      #60 if (ready !== 1'b0 || over !== 1'b0) fail("ready or over set in reset");
    end
    release_reset();
    repeat (cycles) @(posedge clk);
    check_ready();
    end_case();
  endtask

  initial begin
    $display("ctrl_tb case start: model and controller in reset");
    repeat (4) @(posedge clk);

    quiet_dc("dc_zero", 0.0, 400);
    quiet_dc("dc_plus_0p9", 0.9, 400);
    quiet_dc("dc_minus_0p9", -0.9, 400);
    overload_dc("dc_plus_1p05", 1.05, 300);
    overload_dc("dc_minus_1p05", -1.05, 300);
    quiet_sine("sine_minus_1dbfs", 0.891, 977.0, 3400);
    ramp("ramp_plus", 0.88, 0.98, 4000);
    ramp("ramp_minus", -0.88, -0.98, 4000);
    rerun("rerun_after_ready", 0.0, 200, 3, 300);
    rerun("rerun_before_ready", 0.0, 40, 3, 300);
    rerun("rerun_in_overload", 1.05, 200, 1, 300);

    $display("ctrl_tb done: %0d failures", failures);
    $finish;
  end

endmodule
