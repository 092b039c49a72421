// commuta_seq: wake-up sequencer of the Commuta front end.
//
// After power-down (pd, active high, asynchronous) it holds the input bias nodes
// in reset (rst) and both loop integrators in fast mode (fast) for programmed
// numbers of chopper cycles, then raises ready.
//
//   pd = 1              : rst = 1, fast = 1, ready = 0, cycle counter cleared (asynchronously).
//   E0                  : the first rising clk edge after pd falls; Ek is the k-th edge after E0.
//   rst                 : falls at E(n_rst)   (n_rst  = 0: falls at E0).
//   fast                : falls at E(n_fast)  (n_fast = 0: falls at E0).
//   ready               : rises at E(max(n_rst, n_fast) + 1), one cycle after both have ended.
//
// n_rst and n_fast are configuration: hold them steady while pd is low.
// pd must not fall within the flops' recovery/removal window around a rising clk
// edge (the 10 kHz clock leaves 50 us either side); a pd pulse of any length clears
// the state. Every output is a flop output: no glitches reach the analog switches.
`timescale 1ns/1ps
`default_nettype none

module commuta_seq (
    input  wire       clk,     // 10 kHz chopper clock
    input  wire       pd,      // power-down, active high, asynchronous clear
    input  wire [3:0] n_rst,   // reset cycles, 0..15
    input  wire [5:0] n_fast,  // fast-mode cycles, 0..63
    output logic      rst,     // input bias and integrators held
    output logic      fast,    // loop integrators in fast mode
    output logic      ready    // sequence over
);

    // Edges seen since pd fell, saturating at 63: six bits cover n_fast's range,
    // and once saturated every comparison below stays at its final value.
    logic [5:0] cnt;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            cnt   <= 6'd0;
            rst   <= 1'b1;
            fast  <= 1'b1;
            ready <= 1'b0;
        end else begin
            if (cnt != 6'd63)
                cnt <= cnt + 6'd1;
            rst   <= (cnt < {2'b00, n_rst});   // still inside the n_rst cycles after this edge
            fast  <= (cnt < n_fast);           // still inside the n_fast cycles after this edge
            ready <= ~rst & ~fast;             // both ended at an earlier edge
        end
    end

endmodule

`default_nettype wire
