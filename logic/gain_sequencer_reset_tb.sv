`timescale 1ns / 1ps

module gain_sequencer_reset_tb;

    localparam real HALF_PERIOD = 20.0;
    localparam real SETTLE = 5.0;

    logic strobe, reset_n, test, cal, gain1, gain0, comp_i, comp_q;
    wire code1, code0;
    wire [6:0] trim_i, trim_q;

    int unknown_outputs = 0;
    int steps = 0;

    gain_sequencer dut (
        .STROBE(strobe), .RESET_N(reset_n), .TEST(test), .CAL(cal), .GAIN1(gain1), .GAIN0(gain0),
        .COMP_I(comp_i), .COMP_Q(comp_q), .CODE1(code1), .CODE0(code0), .TRIM_I(trim_i), .TRIM_Q(trim_q)
    );

    task automatic sample(input string step);
        #(SETTLE);
        steps++;
        if ((^{code1, code0, trim_i, trim_q}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t ps after %s: CODE1 %b CODE0 %b TRIM_I %b TRIM_Q %b",
                     $time, step, code1, code0, trim_i, trim_q);
        end
    endtask

    // The comparator decisions alternate, so that every trim bit is decided both ways.
    task automatic strobe_cycle();
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        comp_i = ~comp_i;
        comp_q = comp_i;
        sample("rising STROBE");
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b0;
        sample("falling STROBE");
    endtask

    initial begin
        // POWER-UP IN RESET
        // Every input is defined from time 0. The nonblocking assignments land after the flip-flops
        // wait on their edges, as at power-up, where RESET_N is low before any strobe.
        strobe <= 1'b0;
        reset_n <= 1'b0;
        test <= 1'b1;
        cal <= 1'b0;
        gain1 <= 1'b0;
        gain0 <= 1'b1;
        comp_i <= 1'b0;
        comp_q <= 1'b1;
        sample("power-up");
        repeat (2) strobe_cycle();

        // RELEASE, THEN COUNT
        reset_n = 1'b1;
        sample("RESET_N released");
        repeat (6) strobe_cycle();

        // TEST TOGGLED WHILE STROBE IS HIGH
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        sample("rising STROBE");
        test = 1'b0;
        sample("TEST low");
        test = 1'b1;
        sample("TEST high");
        #(HALF_PERIOD - 3 * SETTLE);
        strobe = 1'b0;
        sample("falling STROBE");
        repeat (2) strobe_cycle();

        // WHOLE SEARCH, THEN FURTHER STROBES
        cal = 1'b1;
        sample("CAL high");
        repeat (9) strobe_cycle();
        cal = 1'b0;
        sample("CAL low");
        repeat (2) strobe_cycle();

        // SEARCH CUT SHORT BY A RESET
        cal = 1'b1;
        repeat (3) strobe_cycle();
        reset_n = 1'b0;
        sample("RESET_N asserted during a search");
        strobe_cycle();
        reset_n = 1'b1;
        sample("RESET_N released");
        repeat (7) strobe_cycle();

        $display("%0d steps sampled", steps);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
