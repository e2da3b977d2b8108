// Co-simulation top for ngspice d_cosim: one input vector and one output vector,
// since the co-simulation shim reorders ports (ngspice vlnggen). Not part of the product.
// din  = {range, rst_n, clk}
// dout = {rng_q, read, sel10, sel1, ~sh, ~rst}
// rst and sh leave inverted and the deck inverts them back (~ on the d_cosim port). The
// co-simulated flops hold 0 until the first event, so at the analog operating point the
// deck then sees rst = sh = 1, the state that RST_N holds the real logic in.
`timescale 1ns / 1ps
module seq_cosim (
    input  wire [2:0] din,
    output wire [5:0] dout
);
  wire rst, sh;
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
