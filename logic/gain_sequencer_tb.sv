`timescale 1ns / 1ps

module gain_sequencer_tb;

    localparam real HALF_PERIOD = 50.0;    // 10 MHz strobe, above the tester's rate
    localparam real SETTLE = 5.0;

    logic strobe, reset_n, test, gain1, gain0;
    wire code1, code0;

    int failures = 0;
    int checks = 0;
    int seed = 11;
    logic [1:0] model_count;

    gain_sequencer dut (
        .STROBE(strobe), .RESET_N(reset_n), .TEST(test), .GAIN1(gain1), .GAIN0(gain0),
        .CODE1(code1), .CODE0(code0)
    );

    // REFERENCE MODEL
    // The model is stepped by the stimulus tasks below rather than by an edge of its own.
    function automatic logic [1:0] expected_code();
        return test ? model_count : {gain1, gain0};
    endfunction

    task automatic check(input string step);
        #(SETTLE);
        checks++;
        if ({code1, code0} !== expected_code()) begin
            failures++;
            $display("mismatch at %0t ps after %s: code %b%b, expected %b (TEST %b)",
                     $time, step, code1, code0, expected_code(), test);
        end
    endtask

    // STIMULUS
    task automatic strobe_cycle();
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        if (reset_n)
            model_count = model_count + 2'd1;
        check("rising STROBE");
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b0;
        check("falling STROBE");
    endtask

    task automatic set_test(input logic value);
        test = value;
        check("TEST change");
    endtask

    task automatic set_gain(input logic [1:0] value);
        {gain1, gain0} = value;
        check("GAIN change");
    endtask

    task automatic reset_pulse();
        reset_n = 1'b0;
        model_count = 2'd0;
        check("RESET_N asserted");
        reset_n = 1'b1;
        check("RESET_N released");
    endtask

    initial begin
        // Driven with nonblocking assignments, so the counter sees RESET_N fall at time 0.
        strobe <= 1'b0;
        reset_n <= 1'b0;
        test <= 1'b1;
        gain1 <= 1'b1;
        gain0 <= 1'b0;
        model_count = 2'd0;
        check("power-up in reset");
        reset_n = 1'b1;
        check("first release");

        // COUNT THROUGH TWO WRAPS
        repeat (9) strobe_cycle();

        // GAIN PINS IN RF MODE, COUNT HELD UNDERNEATH
        set_test(1'b0);
        for (int code = 0; code < 4; code++)
            set_gain(code[1:0]);
        strobe_cycle();
        set_test(1'b1);

        // RESET IN THE MIDDLE OF A COUNT
        repeat (2) strobe_cycle();
        reset_pulse();
        repeat (3) strobe_cycle();

        // RESET HELD OVER A STROBE, RELEASED WHILE STROBE IS HIGH
        reset_n = 1'b0;
        model_count = 2'd0;
        check("RESET_N asserted");
        strobe_cycle();
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        check("rising STROBE in reset");
        reset_n = 1'b1;
        check("RESET_N released with STROBE high");
        #(HALF_PERIOD - 2 * SETTLE);
        strobe = 1'b0;
        check("falling STROBE");
        repeat (2) strobe_cycle();

        // RANDOM MIX
        repeat (1000) begin
            case ($unsigned($random(seed)) % 10)
                0, 1, 2, 3, 4: strobe_cycle();
                5, 6: set_test(~test);
                7, 8: set_gain($unsigned($random(seed)) % 4);
                9: reset_pulse();
            endcase
        end

        $display("%0d checks", checks);
        if (checks < 1000)
            $fatal(1, "only %0d checks ran", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
