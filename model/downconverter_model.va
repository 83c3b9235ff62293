// Behavioural model of the I/Q down-conversion channel, continuous time only.

`include "constants.vams"
`include "disciplines.vams"

module downconverter_model(rf_in, i_p, i_n, q_p, q_n);
    inout rf_in, i_p, i_n, q_p, q_n;
    electrical rf_in, i_p, i_n, q_p, q_n;
    electrical base_i, base_q;                      // baseband after the pole, 1 V per V of mixer product

    // INPUT
    parameter real rin = 50 from (0:inf);           // input resistance at RF_IN

    // LO AND QUADRATURE
    parameter real flo = 2.45e9 from (0:inf);
    parameter real phase_error_deg = 0;             // Q lag beyond 90 degrees at the switch gates
    parameter real imbalance_db = 0;                // Q gain over I gain

    // GAIN PER STATE, DIFFERENTIAL OPEN-CIRCUIT OUTPUT OVER RF_IN, AT DC
    parameter integer code = 3 from [0:3];
    parameter real gain0_db = 10;
    parameter real gain1_db = 15;
    parameter real gain2_db = 20;
    parameter real gain3_db = 25;

    // BASEBAND POLE AND OUTPUT
    parameter real fpole = 250e6 from (0:inf);
    parameter real vsat = 1 from (0:inf);           // differential open-circuit limit
    parameter real rout = 200 from (0:inf);         // differential
    parameter real vcm = 1 from [0:inf);

    real gain, gain_i, gain_q, theta, tau, out_i, out_q;

    analog begin
        I(rf_in) <+ V(rf_in) / rin;

        case (code)
            0: gain = pow(10, gain0_db / 20);
            1: gain = pow(10, gain1_db / 20);
            2: gain = pow(10, gain2_db / 20);
            default: gain = pow(10, gain3_db / 20);
        endcase
        gain_i = gain * pow(10, -imbalance_db / 40);
        gain_q = gain * pow(10, imbalance_db / 40);

        // MIXING
        // An IF above the LO gives Q lagging I by 90 degrees, as at the channel's outputs.
        theta = `M_TWO_PI * flo * $abstime;

        // FIRST-ORDER POLE
        // v + tau dv/dt = mixer product, as a 1 ohm conductance and a tau farad capacitor.
        tau = 1 / (`M_TWO_PI * fpole);
        I(base_i) <+ V(base_i) - 2 * V(rf_in) * cos(theta);
        I(base_i) <+ tau * ddt(V(base_i));
        I(base_q) <+ V(base_q) + 2 * V(rf_in) * sin(theta + phase_error_deg * `M_PI / 180);
        I(base_q) <+ tau * ddt(V(base_q));

        // GAIN AND COMPRESSION
        out_i = vsat * tanh(gain_i * V(base_i) / vsat);
        out_q = vsat * tanh(gain_q * V(base_q) / vsat);

        // OUTPUTS, HALF OF ROUT A SIDE
        I(i_p) <+ (V(i_p) - vcm - out_i / 2) / (rout / 2);
        I(i_n) <+ (V(i_n) - vcm + out_i / 2) / (rout / 2);
        I(q_p) <+ (V(q_p) - vcm - out_q / 2) / (rout / 2);
        I(q_n) <+ (V(q_n) - vcm + out_q / 2) / (rout / 2);
    end
endmodule
