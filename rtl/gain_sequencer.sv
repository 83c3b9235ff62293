// Steps the VGA gain code on each tester strobe while TEST is set.
module gain_sequencer (
    input  logic STROBE,
    input  logic RESET_N,
    input  logic TEST,
    input  logic GAIN1,
    input  logic GAIN0,
    output logic CODE1,
    output logic CODE0
);

    logic [1:0] count;

    // COUNTER
    always_ff @(posedge STROBE or negedge RESET_N) begin
        if (!RESET_N)
            count <= 2'd0;
        else
            count <= count + 2'd1;
    end

    // CODE SELECT
    assign {CODE1, CODE0} = TEST ? count : {GAIN1, GAIN0};

endmodule
