// Neclume channel sequencer: integrate-reset-hold frame of 115 cycles of CLK (1 MHz).
//
// cycle    0    1    2..4  5..104  105..109  110  111..114
// rst      1    1    1     0       0         0    0
// sh       1    1    1     1       0         0    0      (1 = track)
// sel      old  0    new   new     new       new  new    (break before make at cycle 1)
// read     0    0    0     0       0         1    0      (never in the first frame after rst_n)
//
// T = rst falling (edge into cycle 5) to sh falling (edge into cycle 105) = 100 cycles.
// range is synchronised by two flops and taken at cycle 0 only; rng_q is the range of
// the frame in progress, so with read it names the range of the frame being read.
// rst_n asserts asynchronously and releases through a two-flop synchroniser. Under reset
// every output is in the safe state: rst = sh = 1, sel1 = sel10 = 0, read = 0.
// range = 0 selects the 10 nA range (C1, sel1), range = 1 the 100 nA range (C10, sel10).
// All outputs come straight from flops, so the analog switches see no decode glitch.
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    output logic rst,
    output logic sh,
    output logic sel1,
    output logic sel10,
    output logic read,
    output logic rng_q
);
  localparam int unsigned LAST = 114;  // 115 cycles a frame
  localparam int unsigned INT_START = 5;  // first integrate cycle
  localparam int unsigned HOLD_START = 105;  // first hold cycle
  localparam int unsigned READ_CYCLE = 110;  // 5 us into hold

  logic [1:0] rst_sync;  // reset release synchroniser
  logic [1:0] rng_sync;  // range synchroniser
  logic [6:0] cycle;  // cycle of the frame now running
  logic       first;  // the first frame after reset: no read
  logic       rng_frame;  // range taken at cycle 0

  wire        arst_n = rst_sync[1];
  wire  [6:0] next = (cycle == 7'(LAST)) ? 7'd0 : cycle + 7'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) rng_sync <= 2'b00;
    else rng_sync <= {rng_sync[0], range};

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      cycle     <= 7'(LAST);  // the first edge after release starts cycle 0
      first     <= 1'b1;
      rng_frame <= 1'b0;
      rst       <= 1'b1;
      sh        <= 1'b1;
      sel1      <= 1'b0;
      sel10     <= 1'b0;
      read      <= 1'b0;
    end else begin
      cycle <= next;
      if (next == 7'd0) begin
        rng_frame <= rng_sync[1];
        if (!rst) first <= 1'b0;  // a whole frame has run (rst is high only in reset)
      end
      rst  <= (next < 7'(INT_START));
      sh   <= (next < 7'(HOLD_START));
      read <= (next == 7'(READ_CYCLE)) && !first;
      if (next == 7'd1) begin
        sel1  <= 1'b0;  // break before make
        sel10 <= 1'b0;
      end else if (next >= 7'd2) begin
        sel1  <= ~rng_frame;
        sel10 <= rng_frame;
      end
    end

  assign rng_q = rng_frame;
endmodule
