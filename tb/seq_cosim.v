// Co-simulation top of the sequencer for ngspice d_cosim; not part of the product.
`timescale 1ns / 1ps
// one vector each way, since vlnggen reorders ports
module seq_cosim (
    input  wire [2:0] din,  // {range, rst_n, clk}
    output wire [5:0] dout  // {rng_q, read, sel10, sel1, ~sh, ~rst}
);
  wire rst, sh;
  // rst and sh leave inverted (the deck inverts them back): the co-simulated flops hold 0
  // until the first event, so the deck's operating point sees rst = sh = 1, the safe state
  assign dout[0] = ~rst;
  assign dout[1] = ~sh;
  sequencer u_seq (
      .clk  (din[0]),
      .rst_n(din[1]),
      .range(din[2]),
      .rst  (rst),
      .sh   (sh),
      .sel1 (dout[2]),
      .sel10(dout[3]),
      .read (dout[4]),
      .rng_q(dout[5])
  );
endmodule
