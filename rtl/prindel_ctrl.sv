// Prindel controller

module prindel_ctrl (
  input  logic clk,
  input  logic rst,
  input  logic bitstream,
  output logic dout,
  output logic ready,
  output logic over
);

  localparam int WINDOW = 128;
  localparam int HIGH = 124;
  localparam int LOW = 4;
  localparam int SETTLE = 64;
  localparam int COUNT_WIDTH = $clog2(WINDOW + 1);

  logic [1:0] sync;
  logic reset;
  logic [WINDOW-1:0] window;
  logic [COUNT_WIDTH-1:0] ones, ones_next;
  logic [COUNT_WIDTH-1:0] entered, entered_next;

  // synchronise the reset release
  always_ff @(posedge clk or posedge rst)
    if (rst) sync <= 2'b11;
    else     sync <= {sync[0], 1'b0};

  assign reset = sync[1];

  // capture the bit on the falling edge, where it is stable
  always_ff @(negedge clk or posedge reset)
    if (reset) dout <= 1'b0;
    else       dout <= bitstream;

  // update the window count
  assign ones_next = ones + COUNT_WIDTH'(dout) - COUNT_WIDTH'(window[WINDOW-1]);
  assign entered_next = (entered == COUNT_WIDTH'(WINDOW)) ? entered : entered + 1'b1;

  // shift the window and set the flags
  // Edges count from 0 at the first rising edge with rst low. The synchroniser holds the
  // window through edges 0 and 1, so after edge n entered is n - 1, and ready compares it
  // with SETTLE - 1.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      window  <= {(WINDOW / 2){2'b01}};
      ones    <= COUNT_WIDTH'(WINDOW / 2);
      entered <= '0;
      ready   <= 1'b0;
      over    <= 1'b0;
    end else begin
      window  <= {window[WINDOW-2:0], dout};
      ones    <= ones_next;
      entered <= entered_next;
      ready   <= entered_next >= COUNT_WIDTH'(SETTLE - 1);
      over    <= (entered_next == COUNT_WIDTH'(WINDOW))
                 && (ones_next >= COUNT_WIDTH'(HIGH) || ones_next <= COUNT_WIDTH'(LOW));
    end

endmodule
