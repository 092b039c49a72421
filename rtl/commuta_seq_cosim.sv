// commuta_seq_cosim: commuta_seq with one input and one output vector, for ngspice's
// d_cosim (Icarus, simulation="ivlng"). d_cosim and vlnggen reorder separate ports,
// so the wrapper has exactly one vector each way and must be the only top module
// of the .vvp (rtl/rtl.mk builds it with -s commuta_seq_cosim).
//
// Bit order (din[0] is the LSB):
//   din[0]     clk
//   din[1]     pd
//   din[5:2]   n_rst[3:0]
//   din[11:6]  n_fast[5:0]      (din = {n_fast, n_rst, pd, clk}, 12 bits)
//   dout[0]    rst
//   dout[1]    fast
//   dout[2]    ready            (dout = {ready, fast, rst})
//
// ngspice's Icarus shim maps the d_cosim port lists MSB first: the first node in the
// instance's input list drives din[11] (n_fast[5]), the last drives din[0] (clk);
// the first node in the output list receives dout[2] (ready), the last dout[0] (rst).
`timescale 1ns/1ps
`default_nettype none

module commuta_seq_cosim (
    input  wire [11:0] din,
    output wire [2:0]  dout
);

    commuta_seq u_seq (
        .clk    (din[0]),
        .pd     (din[1]),
        .n_rst  (din[5:2]),
        .n_fast (din[11:6]),
        .rst    (dout[0]),
        .fast   (dout[1]),
        .ready  (dout[2])
    );

endmodule

`default_nettype wire
