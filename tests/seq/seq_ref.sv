// seq_ref: reference model of commuta_seq for the Icarus bench, written from the rules
// (doc/seq.md), not from the RTL: it numbers the rising clk edges after pd falls
// (E0, E1, ...) with an unbounded integer and makes each output change at its edge.
//   pd high      : rst = 1, fast = 1, ready = 0 at once, numbering restarts.
//   E(n_rst)     : rst falls.
//   E(n_fast)    : fast falls.
//   E(max + 1)   : ready rises, one cycle after the later of the two has ended.
// Bench-only code (it uses integers and an initial state).
`timescale 1ns/1ps

module seq_ref (
    input  wire       clk,
    input  wire       pd,
    input  wire [3:0] n_rst,
    input  wire [5:0] n_fast,
    output reg        rst,
    output reg        fast,
    output reg        ready
);
    integer edge_no;     // index of the last rising clk edge since pd fell; -1 before E0
    integer last_end;    // edge at which the later of rst and fast falls

    initial begin
        edge_no = -1;
        rst = 1'b1;
        fast = 1'b1;
        ready = 1'b0;
    end

    always @(posedge pd) begin
        edge_no = -1;
        rst = 1'b1;
        fast = 1'b1;
        ready = 1'b0;
    end

    always @(posedge clk) begin
        if (pd !== 1'b0) begin
            edge_no = -1;
        end else begin
            edge_no = edge_no + 1;
            last_end = (n_rst > n_fast) ? n_rst : n_fast;
            if (edge_no == n_rst)        rst = 1'b0;
            if (edge_no == n_fast)       fast = 1'b0;
            if (edge_no == last_end + 1) ready = 1'b1;
        end
    end
endmodule
