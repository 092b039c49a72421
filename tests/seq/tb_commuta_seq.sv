// tb_commuta_seq: self-checking bench of commuta_seq against seq_ref.
// 10 kHz clock; n_rst/n_fast directed (zeros, maxima, equal, both orders) then random;
// pd released and raised at random points of a cycle (at least 20 ns from any clk edge),
// including mid-count aborts, short pd glitches inside a count and runs past the
// counter's saturation. Checks, counted in `checks`:
//   - every clk falling edge (mid-cycle): rst, fast, ready equal the reference (=== : x fails);
//   - 1 ns after every pd rise: the asynchronous clear (1, 1, 0);
//   - every output change: it happens at a rising clk edge or a pd rise, nowhere else.
// Ends with the counts and the marker SEQ_TB_DONE (benches/seq.sh requires both).
// Fixed seed (+seed=N overrides it); +abort_at=N stops before the marker at episode N
// (tests/seq/test_seq_sh.sh uses it to show that seq.sh then fails).
`timescale 1ns/1ps

module tb_commuta_seq;
    localparam integer HALF = 50_000;        // ns: 10 kHz clock
    localparam integer N_RANDOM = 400;       // random episodes after the directed ones

    reg        clk = 1'b0;
    reg        pd = 1'b1;
    reg  [3:0] n_rst = 4'd0;
    reg  [5:0] n_fast = 6'd0;
    wire       rst, fast, ready;             // design under test
    wire       r_rst, r_fast, r_ready;       // reference

    commuta_seq dut (.clk(clk), .pd(pd), .n_rst(n_rst), .n_fast(n_fast),
                     .rst(rst), .fast(fast), .ready(ready));
    seq_ref     ref_model (.clk(clk), .pd(pd), .n_rst(n_rst), .n_fast(n_fast),
                     .rst(r_rst), .fast(r_fast), .ready(r_ready));

    always #HALF clk = ~clk;

    integer seed = 20261223;
    integer abort_at = -1;
    integer checks = 0, mismatches = 0, episodes = 0, cycles = 0;
    integer ready_rises = 0, aborts = 0, glitches = 0, saturated = 0;
    integer order_gt = 0, order_lt = 0, order_eq = 0;
    time    t_clk_rise = -1, t_pd_rise = -1;
    reg     armed = 1'b0;                    // checks start at the first pd rise

    function integer rnd(input integer n);   // 0 .. n-1
        integer r;
        begin
            r = $random(seed);
            rnd = (r & 32'h7fff_ffff) % n;
        end
    endfunction

    task automatic report(input [8*40-1:0] what);
        begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
                $display("MISMATCH %0s at %0t ns: n_rst=%0d n_fast=%0d pd=%b dut(rst,fast,ready)=%b%b%b ref=%b%b%b",
                         what, $time, n_rst, n_fast, pd, rst, fast, ready, r_rst, r_fast, r_ready);
        end
    endtask

    always @(posedge clk) begin
        t_clk_rise = $time;
        cycles = cycles + 1;
    end
    always @(posedge pd) t_pd_rise = $time;
    always @(posedge r_ready) ready_rises = ready_rises + 1;

    // cycle check, mid-cycle
    always @(negedge clk) if (armed) begin
        checks = checks + 1;
        if ({rst, fast, ready} !== {r_rst, r_fast, r_ready}) report("cycle");
    end

    // asynchronous clear
    always @(posedge pd) if (armed) begin
        #1;
        checks = checks + 1;
        if ({rst, fast, ready} !== 3'b110) report("async clear");
    end

    // outputs move only at a rising clk edge or a pd rise
    always @(rst or fast or ready) if (armed) begin
        checks = checks + 1;
        if ($time != t_clk_rise && $time != t_pd_rise) report("output off an edge");
    end

    // a random point of the current half cycle, 20 ns or more from either clk edge
    task automatic to_random_point;
        begin
            @(posedge clk or negedge clk);
            #(20 + rnd(HALF - 40));
        end
    endtask

    task automatic wait_cycles(input integer n);
        integer i;
        begin
            for (i = 0; i < n; i = i + 1) @(posedge clk);
        end
    endtask

    // one pd-high period, then one release and run.
    //   mode 0: run to the end (+extra cycles); 1: abort mid-count by pd; 2: pd glitch mid-count.
    //   short_pd: the pd-high period itself is a glitch (1..200 ns).
    task automatic episode(input [3:0] nr, input [5:0] nf, input integer mode,
                           input integer extra, input integer short_pd);
        integer last, k, w;
        begin
            if (episodes == abort_at) begin
                $display("SEQ_TB stopped at episode %0d by +abort_at", episodes);
                $finish;
            end
            episodes = episodes + 1;
            if (nr > nf) order_gt = order_gt + 1;
            else if (nr < nf) order_lt = order_lt + 1;
            else order_eq = order_eq + 1;
            last = (nr > nf) ? nr : nf;
            // pd high: configuration changes while it is high
            to_random_point;
            pd = 1'b1;
            armed = 1'b1;
            if (short_pd) begin
                w = 1 + rnd(200);
                #(w / 2.0) n_rst = nr; n_fast = nf;
                #(w / 2.0) pd = 1'b0;
            end else begin
                #10 n_rst = nr; n_fast = nf;
                wait_cycles(1 + rnd(3));
                to_random_point;
                pd = 1'b0;
            end
            case (mode)
                1: begin
                    aborts = aborts + 1;
                    wait_cycles(rnd(last + 1));
                    // the episode ends with pd rising, mid-count
                end
                2: begin
                    glitches = glitches + 1;
                    wait_cycles(rnd(last + 1));
                    to_random_point;
                    w = 1 + rnd(200);
                    pd = 1'b1;
                    #w pd = 1'b0;
                    wait_cycles(last + 2 + extra);
                end
                default: begin
                    wait_cycles(last + 2 + extra);
                    if (last + 2 + extra > 64) saturated = saturated + 1;
                end
            endcase
            to_random_point;
        end
    endtask

    integer i, holes;
    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("SEQ_TB seed %0d", seed);
        if ($value$plusargs("abort_at=%d", abort_at)) ;
        wait_cycles(2);
        // directed: zeros, maxima, equal values, unequal values in both orders
        episode(0, 0, 0, 2, 0);
        episode(0, 1, 0, 2, 0);
        episode(1, 0, 0, 2, 0);
        episode(1, 1, 0, 2, 0);
        episode(2, 15, 0, 3, 0);
        episode(15, 2, 0, 3, 0);
        episode(0, 63, 0, 3, 0);
        episode(15, 0, 0, 3, 0);
        episode(15, 63, 0, 150, 0);          // past the counter's saturation
        episode(7, 7, 0, 2, 0);
        episode(3, 4, 0, 2, 0);
        episode(4, 3, 0, 2, 0);
        episode(15, 15, 0, 2, 0);
        episode(15, 16, 0, 2, 0);
        episode(14, 15, 0, 2, 0);
        episode(15, 14, 0, 2, 0);
        episode(1, 63, 0, 70, 0);
        episode(0, 2, 0, 2, 1);              // released after a pd glitch
        episode(2, 0, 0, 2, 1);
        episode(9, 40, 1, 0, 0);             // aborted mid-count
        episode(12, 5, 2, 2, 0);             // pd glitch mid-count
        episode(5, 12, 2, 2, 1);
        // random
        for (i = 0; i < N_RANDOM; i = i + 1)
            episode(rnd(16), rnd(64), rnd(10) < 6 ? 0 : (rnd(2) ? 1 : 2),
                    rnd(8) == 0 ? 60 + rnd(40) : rnd(4), rnd(5) == 0);
        pd = 1'b1;
        wait_cycles(2);
        // the stimulus must have reached every case, or the bench has not tested it
        holes = 0;
        if (ready_rises < 100) begin holes = holes + 1; $display("SEQ_TB hole: ready rose %0d times", ready_rises); end
        if (aborts < 10)       begin holes = holes + 1; $display("SEQ_TB hole: %0d mid-count aborts", aborts); end
        if (glitches < 10)     begin holes = holes + 1; $display("SEQ_TB hole: %0d pd glitches", glitches); end
        if (saturated < 5)     begin holes = holes + 1; $display("SEQ_TB hole: %0d saturated runs", saturated); end
        if (order_gt < 10 || order_lt < 10 || order_eq < 3) begin
            holes = holes + 1;
            $display("SEQ_TB hole: n_rst >, <, = n_fast seen %0d, %0d, %0d times", order_gt, order_lt, order_eq);
        end
        mismatches = mismatches + holes;
        $display("SEQ_TB episodes=%0d cycles=%0d ready_rises=%0d aborts=%0d glitches=%0d saturated=%0d gt/lt/eq=%0d/%0d/%0d",
                 episodes, cycles, ready_rises, aborts, glitches, saturated, order_gt, order_lt, order_eq);
        $display("SEQ_TB checks=%0d mismatches=%0d", checks, mismatches);
        $display("SEQ_TB_DONE");
        $finish;
    end
endmodule
