// Co-simulation top for ngspice d_cosim: one input vector and one output vector,
// since the co-simulation shim reorders ports (ngspice vlnggen). Not part of the product.
// din  = {range, rst_n, clk}
// dout = {rng_q, read, sel10, sel1, sh, rst}
`timescale 1ns / 1ps
module seq_cosim (
    input  wire [2:0] din,
    output wire [5:0] dout
);
  sequencer u_seq (
      .clk  (din[0]),
      .rst_n(din[1]),
      .range(din[2]),
      .rst  (dout[0]),
      .sh   (dout[1]),
      .sel1 (dout[2]),
      .sel10(dout[3]),
      .read (dout[4]),
      .rng_q(dout[5])
  );
endmodule
