// Integrate-reset-hold frame sequencer of the Neclume channel, 115 cycles of CLK a frame.
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic range,  // 0: 10 nA (sel1), 1: 100 nA (sel10)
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

  // every output is a flop: the level shifters must see no decode glitch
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

  // rng_q takes the new range at cycle 0, two cycles before the bank: sample it with read
  assign rng_q = rng_frame;
endmodule
