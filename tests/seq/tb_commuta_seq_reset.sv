// tb_commuta_seq_reset: reset test of commuta_seq. Every input but pd starts unknown:
// pd = 1 from t = 0; clk = x until 30 us, then a 10 kHz clock (rising at 50 us + k*100 us); n_rst and n_fast = x
// until 250 us. From one clk period after pd rose (100 us) to the end, any x or z on
// rst, fast or ready counts in reset_x: at every output change, at every clk edge and
// 1 ns after every pd edge. After the x start it releases pd (n_rst = 3, n_fast = 5),
// runs the sequence, raises pd with clk and the configuration x again, and releases it
// once more (n_rst = 0, n_fast = 0). Ends with the counts and SEQ_RESET_DONE.
`timescale 1ns/1ps

module tb_commuta_seq_reset;
    localparam integer HALF = 50_000;        // ns: 10 kHz clock
    localparam integer PERIOD = 2 * HALF;

    reg        clk = 1'bx;
    reg        pd = 1'b1;
    reg  [3:0] n_rst = 4'bxxxx;
    reg  [5:0] n_fast = 6'bxx_xxxx;
    reg        clk_on = 1'b0;
    wire       rst, fast, ready;

    commuta_seq dut (.clk(clk), .pd(pd), .n_rst(n_rst), .n_fast(n_fast),
                     .rst(rst), .fast(fast), .ready(ready));

    integer checks = 0, reset_x = 0, ready_seen = 0;
    reg     watching = 1'b0;

    task automatic look(input [8*16-1:0] where);
        begin
            checks = checks + 1;
            if ((^{rst, fast, ready}) === 1'bx) begin
                reset_x = reset_x + 1;
                if (reset_x <= 10)
                    $display("RESET_X at %0t ns (%0s): pd=%b clk=%b rst=%b fast=%b ready=%b",
                             $time, where, pd, clk, rst, fast, ready);
            end
        end
    endtask

    always @(rst or fast or ready) if (watching) look("output change");
    always @(clk) if (watching) look("clk edge");
    always @(pd) if (watching) begin #1 look("pd edge"); end
    always @(posedge ready) ready_seen = ready_seen + 1;

    initial begin
        #30_000 clk = 1'b0;
        clk_on = 1'b1;
    end
    always begin                             // toggles on a 50 us grid while clk_on
        #HALF;
        if (clk_on) clk = ~clk;
    end

    initial begin
        #PERIOD watching = 1'b1;             // pd has been high for one clk period
        look("start");
        #150_000 n_rst = 4'd3; n_fast = 6'd5;
        #75_000 pd = 1'b0;                   // 325 us: between clk edges (300, 350 us)
        #(10 * PERIOD);
        if (ready !== 1'b1) begin
            reset_x = reset_x + 1;
            $display("RESET_X: ready did not rise after the x start (ready=%b)", ready);
        end
        #20_000 pd = 1'b1;
        // while pd is high, unknown clock and configuration must not reach the outputs
        #10_000 clk_on = 1'b0; clk = 1'bx; n_rst = 4'bxxxx; n_fast = 6'bxx_xxxx;
        #(3 * PERIOD) clk = 1'b0; clk_on = 1'b1;
        #5_000 n_rst = 4'd0; n_fast = 6'd0;
        #(2 * PERIOD + 3_000) pd = 1'b0;
        #(5 * PERIOD);
        look("end");
        if (ready_seen < 2) begin
            reset_x = reset_x + 1;
            $display("RESET_X: ready rose %0d times, 2 expected", ready_seen);
        end
        $display("SEQ_RESET checks=%0d reset_x=%0d", checks, reset_x);
        $display("SEQ_RESET_DONE");
        $finish;
    end
endmodule
