`timescale 1ns / 1ps

module gain_sequencer_reset_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real SETTLE = 5.0;

    logic strobe, reset_n, test, gain1, gain0;
    wire code1, code0;

    int unknown_outputs = 0;
    int steps = 0;

    gain_sequencer dut (
        .STROBE(strobe), .RESET_N(reset_n), .TEST(test), .GAIN1(gain1), .GAIN0(gain0),
        .CODE1(code1), .CODE0(code0)
    );

    task automatic sample(input string step);
        #(SETTLE);
        steps++;
        if ((^{code1, code0}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t ps after %s: CODE1 %b CODE0 %b", $time, step, code1, code0);
        end
    endtask

    task automatic strobe_cycle();
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        sample("rising STROBE");
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b0;
        sample("falling STROBE");
    endtask

    initial begin
        // POWER-UP IN RESET
        // Every input is defined from time 0. The nonblocking assignments land after the counter
        // waits on its edges, as at power-up, where RESET_N is low before any strobe.
        strobe <= 1'b0;
        reset_n <= 1'b0;
        test <= 1'b1;
        gain1 <= 1'b0;
        gain0 <= 1'b1;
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

        $display("%0d steps sampled", steps);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
