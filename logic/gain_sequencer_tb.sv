`timescale 1ns / 1ps

module gain_sequencer_tb;

    localparam real HALF_PERIOD = 20.0;    // 40 ns, the shortest calibration strobe period
    localparam real SETTLE = 5.0;
    localparam real DECISION = 3.0;        // comparator output after the rising STROBE
    localparam real STEP_MV = 0.8;         // output shift of one trim code
    localparam real MID_CODE = 63.5;

    logic strobe, reset_n, test, cal, gain1, gain0, comp_i, comp_q;
    wire code1, code0;
    wire [6:0] trim_i, trim_q;

    int failures = 0;
    int checks = 0;
    int calibrations = 0;
    int seed = 11;

    gain_sequencer dut (
        .STROBE(strobe), .RESET_N(reset_n), .TEST(test), .CAL(cal), .GAIN1(gain1), .GAIN0(gain0),
        .COMP_I(comp_i), .COMP_Q(comp_q), .CODE1(code1), .CODE0(code0), .TRIM_I(trim_i), .TRIM_Q(trim_q)
    );

    // CHANNEL MODEL
    // Each channel's output is its offset before calibration less the trim, centred half a code
    // below mid-scale. A higher code moves the output down.
    real offset_i_mv, offset_q_mv;

    function automatic real output_mv(input real offset_mv, input logic [6:0] code);
        return offset_mv - (real'(code) - MID_CODE) * STEP_MV;
    endfunction

    // REFERENCE MODEL
    // The model is stepped by the stimulus tasks below rather than by an edge of its own. The search
    // keeps the index of the bit under test, -1 once all seven are decided.
    logic [1:0] model_count;
    logic [6:0] model_trim_i, model_trim_q;
    int model_bit;

    task automatic model_reset();
        model_count = 2'd0;
        model_trim_i = 7'b1000000;
        model_trim_q = 7'b1000000;
        model_bit = 6;
    endtask

    task automatic model_decide();
        if (model_bit < 0)
            return;
        model_trim_i[model_bit] = comp_i;
        model_trim_q[model_bit] = comp_q;
        if (model_bit > 0) begin
            model_trim_i[model_bit - 1] = 1'b1;
            model_trim_q[model_bit - 1] = 1'b1;
        end
        model_bit--;
    endtask

    task automatic check(input string step);
        logic [1:0] code;
        #(SETTLE);
        checks++;
        code = test ? model_count : {gain1, gain0};
        if ({code1, code0} !== code || trim_i !== model_trim_i || trim_q !== model_trim_q) begin
            failures++;
            $display("mismatch at %0t ps after %s: code %b%b trim_i %b trim_q %b, expected %b %b %b (TEST %b CAL %b)",
                     $time, step, code1, code0, trim_i, trim_q, code, model_trim_i, model_trim_q, test, cal);
        end
    endtask

    // STIMULUS
    // The comparators read the outputs at the rising STROBE and hold their decisions until the next one.
    task automatic strobe_cycle();
        logic decision_i, decision_q;
        #(HALF_PERIOD - SETTLE);
        strobe = 1'b1;
        if (reset_n && test && !cal)
            model_count = model_count + 2'd1;
        decision_i = output_mv(offset_i_mv, trim_i) > 0.0;
        decision_q = output_mv(offset_q_mv, trim_q) > 0.0;
        #(DECISION);
        comp_i = decision_i;
        comp_q = decision_q;
        check("rising STROBE");
        #(HALF_PERIOD - DECISION - SETTLE);
        strobe = 1'b0;
        if (reset_n && cal)
            model_decide();
        check("falling STROBE");
    endtask

    task automatic set_test(input logic value);
        test = value;
        check("TEST change");
    endtask

    task automatic set_cal(input logic value);
        cal = value;
        check("CAL change");
    endtask

    task automatic set_gain(input logic [1:0] value);
        {gain1, gain0} = value;
        check("GAIN change");
    endtask

    task automatic reset_pulse();
        reset_n = 1'b0;
        model_reset();
        check("RESET_N asserted");
        reset_n = 1'b1;
        check("RESET_N released");
    endtask

    // SEARCH RESULT
    // Within the trim range the code must end within one code of the ideal one and leave at most one
    // step of residual. Beyond it the code must end at the matching end of the scale.
    task automatic check_result(input string channel, input real offset_mv, input logic [6:0] code);
        real ideal, residual;
        logic good;
        ideal = MID_CODE + offset_mv / STEP_MV;
        residual = output_mv(offset_mv, code);
        if (ideal > 127.0)
            good = code === 7'd127;
        else if (ideal < 0.0)
            good = code === 7'd0;
        else
            good = ^code !== 1'bx && (real'(code) - ideal) <= 1.0 && (ideal - real'(code)) <= 1.0
                   && residual <= STEP_MV && residual >= -STEP_MV;
        calibrations++;
        if (!good) begin
            failures++;
            $display("mismatch at %0t ps: %s offset %.2f mV ended at code %0d, ideal %.2f, residual %.2f mV",
                     $time, channel, offset_mv, code, ideal, residual);
        end
    endtask

    task automatic calibrate(input real offset_i, input real offset_q);
        offset_i_mv = offset_i;
        offset_q_mv = offset_q;
        reset_pulse();
        set_cal(1'b1);
        repeat (7) strobe_cycle();
        set_cal(1'b0);
        check_result("I", offset_i, trim_i);
        check_result("Q", offset_q, trim_q);
    endtask

    initial begin
        // Driven with nonblocking assignments, so the flip-flops see RESET_N fall at time 0.
        strobe <= 1'b0;
        reset_n <= 1'b0;
        test <= 1'b1;
        cal <= 1'b0;
        gain1 <= 1'b1;
        gain0 <= 1'b0;
        comp_i <= 1'b0;
        comp_q <= 1'b0;
        offset_i_mv = 0.0;
        offset_q_mv = 0.0;
        model_reset();
        check("power-up in reset");
        reset_n = 1'b1;
        check("first release");

        // COUNT THROUGH TWO WRAPS
        repeat (9) strobe_cycle();

        // GAIN PINS IN RF MODE, COUNT HELD UNDERNEATH
        set_test(1'b0);
        for (int code = 0; code < 4; code++)
            set_gain(code[1:0]);
        repeat (2) strobe_cycle();
        set_test(1'b1);

        // NO STEP WHILE CAL IS SET
        repeat (2) strobe_cycle();
        set_cal(1'b1);
        repeat (3) strobe_cycle();
        set_cal(1'b0);
        strobe_cycle();

        // RESET IN THE MIDDLE OF A COUNT
        reset_pulse();
        repeat (3) strobe_cycle();

        // RESET HELD OVER A STROBE, RELEASED WHILE STROBE IS HIGH
        reset_n = 1'b0;
        model_reset();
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

        // SEARCHES
        // Offsets beyond both ends of the range (about +/-50.8 mV), near zero, and of each sign,
        // with I and Q apart so that the two channels decide differently.
        calibrate(80.0, -80.0);
        calibrate(-200.0, 200.0);
        calibrate(50.6, -50.6);
        calibrate(0.1, -0.3);
        calibrate(0.0, 0.85);
        calibrate(23.7, -31.2);
        calibrate(-9.95, 44.4);
        calibrate(-0.45, 0.45);

        // SEARCH DONE, CODES KEPT
        calibrate(17.3, -5.6);
        set_cal(1'b1);
        repeat (4) strobe_cycle();
        set_cal(1'b0);
        repeat (4) strobe_cycle();
        check_result("I after further strobes", 17.3, trim_i);
        check_result("Q after further strobes", -5.6, trim_q);

        // SEARCH PAUSED BY CAL, THEN RESUMED
        offset_i_mv = -37.9;
        offset_q_mv = 12.1;
        reset_pulse();
        set_cal(1'b1);
        repeat (3) strobe_cycle();
        set_cal(1'b0);
        repeat (5) strobe_cycle();
        set_test(1'b0);
        repeat (2) strobe_cycle();
        set_cal(1'b1);
        repeat (4) strobe_cycle();
        set_cal(1'b0);
        set_test(1'b1);
        check_result("I after a pause", -37.9, trim_i);
        check_result("Q after a pause", 12.1, trim_q);

        // RANDOM MIX
        repeat (1500) begin
            case ($unsigned($random(seed)) % 14)
                0, 1, 2, 3, 4, 5: strobe_cycle();
                6, 7: set_test(~test);
                8, 9: set_cal(~cal);
                10, 11: set_gain($unsigned($random(seed)) % 4);
                12: begin
                    offset_i_mv = ($random(seed) % 701) / 10.0;
                    offset_q_mv = ($random(seed) % 701) / 10.0;
                    check("offset change");
                end
                13: reset_pulse();
            endcase
        end

        $display("%0d checks, %0d search results", checks, calibrations);
        if (checks < 1000 || calibrations < 20)
            $fatal(1, "only %0d checks and %0d search results ran", checks, calibrations);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
