// Full 64-word March C- of the controller on the macro model, clean and with injected faults.
`timescale 1ns / 10ps

module march_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  RUN_CYCLES = 2000;          // a whole March C- takes about 645

    typedef enum {
        NONE, STUCK_AT, TRANSITION, ADDRESS, COUPLING
    } kind_t;

    // BENCH SIGNALS
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] q;
    logic       bist_ce, bist_we;
    logic [5:0] bist_a;
    logic [3:0] bist_d;
    logic       done;
    logic [7:0] fail_count;

    always #(PERIOD_NS / 2) clk = ~clk;

    khurep_model dut (
        .CLK(clk), .CE(1'b0), .WE(1'b0), .A(6'd0), .D(4'd0), .Q(q), .TM(2'b00),
        .BIST_EN(1'b1), .BIST_CE(bist_ce), .BIST_WE(bist_we), .BIST_A(bist_a), .BIST_D(bist_d)
    );

    march_cminus controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .bist_ce(bist_ce), .bist_we(bist_we), .bist_a(bist_a), .bist_d(bist_d),
        .done(done), .fail_count(fail_count)
    );

    // FAULT UNDER TEST
    kind_t fault_kind = NONE;
    int    fault_word;          // faulty cell, victim, or the address that reaches two words
    int    fault_bit;
    int    other_word;          // aggressor, or the second word that the address reaches
    logic  rising;              // transition or aggressor direction that triggers the fault
    logic  forced;              // stuck value, or the value forced into the victim

    logic [3:0] previous [0:63];
    logic       address_written;

    // The model writes a cell one decode delay after the rising edge and senses a read later in
    // the cycle, so the fault is applied just after each falling edge, between the write and the
    // next read.
    always @(posedge clk)
        address_written <= bist_ce === 1'b1 && bist_we === 1'b1 && bist_a == fault_word;

    always @(negedge clk) begin
        #0.5;
        case (fault_kind)
            STUCK_AT:
                dut.memory[fault_word][fault_bit] = forced;
            TRANSITION:
                if (previous[fault_word][fault_bit] === !rising && dut.memory[fault_word][fault_bit] === rising)
                    dut.memory[fault_word][fault_bit] = !rising;
            ADDRESS:
                if (address_written)
                    dut.memory[other_word] = dut.memory[fault_word];
            COUPLING:
                if (previous[other_word][fault_bit] === !rising && dut.memory[other_word][fault_bit] === rising)
                    dut.memory[fault_word][fault_bit] = forced;
            default: ;
        endcase
        for (int word = 0; word < 64; word++) previous[word] = dut.memory[word];
    end

    // ONE MARCH
    int failures = 0;

    task automatic run_case(input string name, input kind_t kind, input int word, input int bit_index,
                            input int other, input logic up, input logic value);
        bit   expect_report;
        bit   finished;
        string verdict;

        fault_kind = NONE;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(posedge clk);
        for (int i = 0; i < 64; i++) begin
            dut.memory[i] = 'x;
            previous[i] = 'x;
        end
        fault_word = word;
        fault_bit = bit_index;
        other_word = other;
        rising = up;
        forced = value;
        fault_kind = kind;
        #2 rst_n = 1'b1;
        start = 1'b1;

        finished = 1'b0;
        for (int cycle = 0; cycle < RUN_CYCLES && !finished; cycle++) begin
            @(posedge clk);
            finished = done === 1'b1;
        end
        start = 1'b0;

        expect_report = kind != NONE;
        if (!finished)
            verdict = "unfinished";
        else if ($isunknown(fail_count))
            verdict = "unknown_count";
        else if (expect_report && fail_count == 0)
            verdict = "missed";
        else if (!expect_report && fail_count != 0)
            verdict = "false_report";
        else
            verdict = expect_report ? "reported" : "clean";
        if (verdict != "reported" && verdict != "clean") failures++;
        $display("case %0s fail_count=%0d done=%0d expected=%0s verdict=%0s",
                 name, fail_count, finished, expect_report ? "report" : "none", verdict);
    endtask

    // CASES
    // Victim word 21 bit 1, with its aggressor at word 42 (above) or word 5 (below).
    initial begin
        run_case("clean", NONE, 0, 0, 0, 1'b0, 1'b0);
        run_case("stuck_at_0", STUCK_AT, 13, 2, 0, 1'b0, 1'b0);
        run_case("stuck_at_1", STUCK_AT, 50, 1, 0, 1'b0, 1'b1);
        run_case("transition_up_fails", TRANSITION, 27, 0, 0, 1'b1, 1'b0);
        run_case("transition_down_fails", TRANSITION, 38, 3, 0, 1'b0, 1'b0);
        run_case("address_reaches_word_above", ADDRESS, 9, 0, 44, 1'b0, 1'b0);
        run_case("address_reaches_word_below", ADDRESS, 44, 0, 9, 1'b0, 1'b0);
        run_case("coupling_up_sets_0_aggressor_above", COUPLING, 21, 1, 42, 1'b1, 1'b0);
        run_case("coupling_up_sets_0_aggressor_below", COUPLING, 21, 1, 5, 1'b1, 1'b0);
        run_case("coupling_up_sets_1_aggressor_above", COUPLING, 21, 1, 42, 1'b1, 1'b1);
        run_case("coupling_up_sets_1_aggressor_below", COUPLING, 21, 1, 5, 1'b1, 1'b1);
        run_case("coupling_down_sets_0_aggressor_above", COUPLING, 21, 1, 42, 1'b0, 1'b0);
        run_case("coupling_down_sets_0_aggressor_below", COUPLING, 21, 1, 5, 1'b0, 1'b0);
        run_case("coupling_down_sets_1_aggressor_above", COUPLING, 21, 1, 42, 1'b0, 1'b1);
        run_case("coupling_down_sets_1_aggressor_below", COUPLING, 21, 1, 5, 1'b0, 1'b1);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
