`include "disciplines.vams"
`include "constants.vams"

// banded ring oscillator as a phase integrator, phase in cycles on phi
module vco_phase(vctrl, b0, b1, b2, b3, b4, en, emit, phi, half, freq, outp, outn);
    inout vctrl, b0, b1, b2, b3, b4, en, emit, phi, half, freq, outp, outn;
    electrical vctrl, b0, b1, b2, b3, b4, en, emit, phi, half, freq, outp, outn;

    // band tables at vctrl = 0.6, 1.2 and 1.8 V
    parameter real f06_0 = 1.12e9, f06_1 = 1.12e9, f06_2 = 1.12e9, f06_3 = 1.12e9, f06_4 = 1.12e9, f06_5 = 1.12e9, f06_6 = 1.12e9, f06_7 = 1.12e9;
    parameter real f06_8 = 1.12e9, f06_9 = 1.12e9, f06_10 = 1.12e9, f06_11 = 1.12e9, f06_12 = 1.12e9, f06_13 = 1.12e9, f06_14 = 1.12e9, f06_15 = 1.12e9;
    parameter real f06_16 = 1.12e9, f06_17 = 1.12e9, f06_18 = 1.12e9, f06_19 = 1.12e9, f06_20 = 1.12e9, f06_21 = 1.12e9, f06_22 = 1.12e9, f06_23 = 1.12e9;
    parameter real f06_24 = 1.12e9, f06_25 = 1.12e9, f06_26 = 1.12e9, f06_27 = 1.12e9, f06_28 = 1.12e9, f06_29 = 1.12e9, f06_30 = 1.12e9, f06_31 = 1.12e9;
    parameter real f12_0 = 1.2e9, f12_1 = 1.2e9, f12_2 = 1.2e9, f12_3 = 1.2e9, f12_4 = 1.2e9, f12_5 = 1.2e9, f12_6 = 1.2e9, f12_7 = 1.2e9;
    parameter real f12_8 = 1.2e9, f12_9 = 1.2e9, f12_10 = 1.2e9, f12_11 = 1.2e9, f12_12 = 1.2e9, f12_13 = 1.2e9, f12_14 = 1.2e9, f12_15 = 1.2e9;
    parameter real f12_16 = 1.2e9, f12_17 = 1.2e9, f12_18 = 1.2e9, f12_19 = 1.2e9, f12_20 = 1.2e9, f12_21 = 1.2e9, f12_22 = 1.2e9, f12_23 = 1.2e9;
    parameter real f12_24 = 1.2e9, f12_25 = 1.2e9, f12_26 = 1.2e9, f12_27 = 1.2e9, f12_28 = 1.2e9, f12_29 = 1.2e9, f12_30 = 1.2e9, f12_31 = 1.2e9;
    parameter real f18_0 = 1.28e9, f18_1 = 1.28e9, f18_2 = 1.28e9, f18_3 = 1.28e9, f18_4 = 1.28e9, f18_5 = 1.28e9, f18_6 = 1.28e9, f18_7 = 1.28e9;
    parameter real f18_8 = 1.28e9, f18_9 = 1.28e9, f18_10 = 1.28e9, f18_11 = 1.28e9, f18_12 = 1.28e9, f18_13 = 1.28e9, f18_14 = 1.28e9, f18_15 = 1.28e9;
    parameter real f18_16 = 1.28e9, f18_17 = 1.28e9, f18_18 = 1.28e9, f18_19 = 1.28e9, f18_20 = 1.28e9, f18_21 = 1.28e9, f18_22 = 1.28e9, f18_23 = 1.28e9;
    parameter real f18_24 = 1.28e9, f18_25 = 1.28e9, f18_26 = 1.28e9, f18_27 = 1.28e9, f18_28 = 1.28e9, f18_29 = 1.28e9, f18_30 = 1.28e9, f18_31 = 1.28e9;

    // offset added at every band and vctrl, in Hz
    parameter real f_offset = 0.0;

    // time constant of the frequency's lag behind vctrl
    parameter real tau = 0.0;

    parameter real fmin = 1e6;
    parameter real vlogic = 1.2;
    parameter real edge_step = 1e-12;
    parameter real vhigh = 2.5;
    parameter real swing = 0.5;
    parameter real sharpness = 8.0;

    electrical lag;

    integer code;
    real low, mid, high, x, f, turns, rest, control;

    analog begin
        code = (V(b0) > vlogic / 2) + 2 * (V(b1) > vlogic / 2) + 4 * (V(b2) > vlogic / 2)
            + 8 * (V(b3) > vlogic / 2) + 16 * (V(b4) > vlogic / 2);
        case (code)
            0: begin low = f06_0; mid = f12_0; high = f18_0; end
            1: begin low = f06_1; mid = f12_1; high = f18_1; end
            2: begin low = f06_2; mid = f12_2; high = f18_2; end
            3: begin low = f06_3; mid = f12_3; high = f18_3; end
            4: begin low = f06_4; mid = f12_4; high = f18_4; end
            5: begin low = f06_5; mid = f12_5; high = f18_5; end
            6: begin low = f06_6; mid = f12_6; high = f18_6; end
            7: begin low = f06_7; mid = f12_7; high = f18_7; end
            8: begin low = f06_8; mid = f12_8; high = f18_8; end
            9: begin low = f06_9; mid = f12_9; high = f18_9; end
            10: begin low = f06_10; mid = f12_10; high = f18_10; end
            11: begin low = f06_11; mid = f12_11; high = f18_11; end
            12: begin low = f06_12; mid = f12_12; high = f18_12; end
            13: begin low = f06_13; mid = f12_13; high = f18_13; end
            14: begin low = f06_14; mid = f12_14; high = f18_14; end
            15: begin low = f06_15; mid = f12_15; high = f18_15; end
            16: begin low = f06_16; mid = f12_16; high = f18_16; end
            17: begin low = f06_17; mid = f12_17; high = f18_17; end
            18: begin low = f06_18; mid = f12_18; high = f18_18; end
            19: begin low = f06_19; mid = f12_19; high = f18_19; end
            20: begin low = f06_20; mid = f12_20; high = f18_20; end
            21: begin low = f06_21; mid = f12_21; high = f18_21; end
            22: begin low = f06_22; mid = f12_22; high = f18_22; end
            23: begin low = f06_23; mid = f12_23; high = f18_23; end
            24: begin low = f06_24; mid = f12_24; high = f18_24; end
            25: begin low = f06_25; mid = f12_25; high = f18_25; end
            26: begin low = f06_26; mid = f12_26; high = f18_26; end
            27: begin low = f06_27; mid = f12_27; high = f18_27; end
            28: begin low = f06_28; mid = f12_28; high = f18_28; end
            29: begin low = f06_29; mid = f12_29; high = f18_29; end
            30: begin low = f06_30; mid = f12_30; high = f18_30; end
            31: begin low = f06_31; mid = f12_31; high = f18_31; end
            default: begin low = f06_0; mid = f12_0; high = f18_0; end
        endcase

        I(lag) <+ V(lag) - V(vctrl) + ddt(tau * V(lag));
        control = (tau > 0.0) ? V(lag) : V(vctrl);

        // quadratic through the three points, straight beyond them
        x = (control - 1.2) / 0.6;
        if (x > 1.0)
            f = high + (x - 1.0) * (1.5 * high - 2.0 * mid + 0.5 * low);
        else if (x < -1.0)
            f = low + (x + 1.0) * (-0.5 * high + 2.0 * mid - 1.5 * low);
        else
            f = mid + 0.5 * x * (high - low) + 0.5 * x * x * (high - 2.0 * mid + low);
        f = f + f_offset;
        if (f < fmin)
            f = fmin;
        if (V(en) < vlogic / 2)
            f = 0.0;

        // the operating point pins the phase at zero
        if ($abstime <= 0.0)
            I(phi) <+ 1e-3 * V(phi);
        else
            I(phi) <+ 1e-12 * (ddt(V(phi)) - f);
        V(freq) <+ 1e-9 * f;

        // cml_div2's toggle acts on the phase: one output edge at every whole cycle, and
        // the step is bounded so that a time point lands just after each of those edges
        turns = 0.5 * V(phi);
        rest = turns - floor(turns);
        if (V(emit) > vlogic / 2) begin
            V(half) <+ (rest < 0.5) ? vlogic : 0.0;
            if (f > fmin)
                $bound_step((1.0 + floor(V(phi)) - V(phi)) / f + edge_step);
        end else
            V(half) <+ 0.0;

        V(outp) <+ vhigh - swing / 2.0 + swing / 2.0 * tanh(sharpness * sin(2.0 * `M_PI * V(phi)));
        V(outn) <+ vhigh - swing / 2.0 - swing / 2.0 * tanh(sharpness * sin(2.0 * `M_PI * V(phi)));
    end
endmodule
