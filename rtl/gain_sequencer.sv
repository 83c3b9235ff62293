// Steps the VGA gain code on tester strobes and runs the offset trim search of both channels.
module gain_sequencer (
    input  logic       STROBE,
    input  logic       RESET_N,
    input  logic       TEST,
    input  logic       CAL,
    input  logic       GAIN1,
    input  logic       GAIN0,
    input  logic       COMP_I,
    input  logic       COMP_Q,
    output logic       CODE1,
    output logic       CODE0,
    output logic [6:0] TRIM_I,
    output logic [6:0] TRIM_Q
);

    localparam logic [6:0] MID_SCALE = 7'b1000000;

    logic [1:0] count;
    logic [6:0] trial;  // one-hot bit under test, zero once the search is done

    // GAIN COUNT
    always_ff @(posedge STROBE or negedge RESET_N) begin
        if (!RESET_N)
            count <= 2'd0;
        else if (TEST && !CAL)
            count <= count + 2'd1;
    end

    assign {CODE1, CODE0} = TEST ? count : {GAIN1, GAIN0};

    // OFFSET SEARCH
    // A comparator output of 1 means a positive channel offset, and a higher code pulls the
    // output down, so a 1 keeps the bit under test.
    function automatic logic [6:0] decide(input logic [6:0] code, input logic [6:0] bit_under_test,
                                          input logic keep);
        return (code & ~bit_under_test) | (keep ? bit_under_test : 7'd0) | (bit_under_test >> 1);
    endfunction

    // The comparators latch on the rising STROBE, so their decisions are taken on the falling edge.
    always_ff @(negedge STROBE or negedge RESET_N) begin
        if (!RESET_N) begin
            trial <= MID_SCALE;
            TRIM_I <= MID_SCALE;
            TRIM_Q <= MID_SCALE;
        end else if (CAL) begin
            trial <= trial >> 1;
            TRIM_I <= decide(TRIM_I, trial, COMP_I);
            TRIM_Q <= decide(TRIM_Q, trial, COMP_Q);
        end
    end

endmodule
