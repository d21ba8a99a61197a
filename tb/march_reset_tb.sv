// Reset test of the March C- controller: no output may be unknown once reset is applied.
`timescale 1ns / 10ps

module march_reset_tb;

    localparam real PERIOD_NS = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [3:0] q = 'x;
    logic       bist_ce, bist_we;
    logic [5:0] bist_a;
    logic [3:0] bist_d;
    logic       done;
    logic [7:0] fail_count;

    always #(PERIOD_NS / 2) clk = ~clk;

    march_cminus controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .bist_ce(bist_ce), .bist_we(bist_we), .bist_a(bist_a), .bist_d(bist_d),
        .done(done), .fail_count(fail_count)
    );

    function automatic int unknown_bits();
        logic [20:0] outputs;

        outputs = {bist_ce, bist_we, bist_a, bist_d, done, fail_count};
        unknown_bits = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
    endfunction

    // The reset is asserted between clock edges with Q unknown, and the outputs are counted
    // while it is held and again two cycles after its release with start low, so that an
    // output that only holds its power-up value is counted too.
    initial begin
        int during;
        int after;

        #12 rst_n = 1'b0;
        #3 during = unknown_bits();
        #20 rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1 after = unknown_bits();
        $display("unknown while reset = %0d", during);
        $display("unknown after release = %0d", after);
        $display("unknown_outputs = %0d", during + after);
        $finish;
    end

endmodule
