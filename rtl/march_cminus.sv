// March C- controller that drives the Khurep BIST pins from the falling edge of CLK.
`timescale 1ns / 10ps

module march_cminus #(
    parameter int ADDRESS_BITS = 6,
    parameter int WORD_BITS = 4,
    parameter int COUNT_BITS = 8,
    parameter logic [ADDRESS_BITS-1:0] FIRST_ADDRESS = '0,
    parameter logic [ADDRESS_BITS-1:0] LAST_ADDRESS = '1
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [WORD_BITS-1:0]    q,
    output logic                    bist_ce,
    output logic                    bist_we,
    output logic [ADDRESS_BITS-1:0] bist_a,
    output logic [WORD_BITS-1:0]    bist_d,
    output logic                    done,
    output logic [COUNT_BITS-1:0]   fail_count
);

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

    state_t                  state;
    logic [2:0]              element;
    logic                    second;        // second operation of a two-operation element
    logic [ADDRESS_BITS-1:0] address;
    logic                    check;         // a read was launched at the previous falling edge
    logic [WORD_BITS-1:0]    expected;

    // ELEMENT TABLE
    // up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    logic op_write, op_value, op_last, descending, last_element;

    always_comb begin
        descending   = (element == 3'd3) || (element == 3'd4);
        last_element = (element == 3'd5);
        case (element)
            3'd0:       begin op_write = 1'b1;   op_value = 1'b0;    op_last = 1'b1;   end
            3'd1, 3'd3: begin op_write = second; op_value = second;  op_last = second; end
            3'd5:       begin op_write = 1'b0;   op_value = 1'b0;    op_last = 1'b1;   end
            default:    begin op_write = second; op_value = ~second; op_last = second; end
        endcase
    end

    wire [ADDRESS_BITS-1:0] end_address = descending ? FIRST_ADDRESS : LAST_ADDRESS;
    wire                    next_descending = (element == 3'd2) || (element == 3'd3);

    // SEQUENCE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            element <= 3'd0;
            second  <= 1'b0;
            address <= FIRST_ADDRESS;
            bist_ce <= 1'b0;
            bist_we <= 1'b0;
            bist_a  <= FIRST_ADDRESS;
            bist_d  <= '0;
            check   <= 1'b0;
            expected <= '0;
        end else begin
            bist_ce <= 1'b0;
            bist_we <= 1'b0;
            check   <= 1'b0;
            case (state)
                IDLE: if (start) state <= RUN;
                RUN: begin
                    bist_ce  <= 1'b1;
                    bist_we  <= op_write;
                    bist_a   <= address;
                    bist_d   <= {WORD_BITS{op_value}};
                    check    <= !op_write;
                    expected <= {WORD_BITS{op_value}};
                    if (!op_last) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        if (address != end_address) begin
                            address <= descending ? address - 1'b1 : address + 1'b1;
                        end else if (last_element) begin
                            state <= DRAIN;
                        end else begin
                            element <= element + 3'd1;
                            address <= next_descending ? LAST_ADDRESS : FIRST_ADDRESS;
                        end
                    end
                end
                DRAIN: state <= FINISHED;
                default: ;
            endcase
        end
    end

    // READ CHECK
    // Q is compared at the falling edge after the capturing rising edge, when the read data has
    // settled, and counted one cycle later, because the half cycle left after the access time
    // holds the compare but not the counter. The match is the condition and the mismatch sits in
    // the else branch, so an unknown Q in simulation counts as a failure.
    logic mismatch;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mismatch   <= 1'b0;
            fail_count <= '0;
        end else begin
            if (check && q == expected) mismatch <= 1'b0;
            else                        mismatch <= check;
            if (mismatch && fail_count != {COUNT_BITS{1'b1}})
                fail_count <= fail_count + 1'b1;
        end
    end

    // done waits for the count of the last read
    assign done = (state == FINISHED) && !mismatch;

endmodule
