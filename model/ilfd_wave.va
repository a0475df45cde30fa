`include "disciplines.vams"
`include "constants.vams"

// divider ring driven by the injected waveform, for the swap study: the product of the
// injection and sin(4 pi phi) averages to Adler's pull towards half the injected phase
module ilfd_wave(injp, injn, en, t0, t1, t2, t3, t4, ph0, ph1, ph2, ph3, ph4, ph5, fbp, fbn);
    inout injp, injn, en, t0, t1, t2, t3, t4, ph0, ph1, ph2, ph3, ph4, ph5, fbp, fbn;
    electrical injp, injn, en, t0, t1, t2, t3, t4, ph0, ph1, ph2, ph3, ph4, ph5, fbp, fbn;
    electrical phi;

    // free-running frequency by trim code, typical corner
    parameter real ring_f_0 = 7.2000e+08, ring_f_1 = 7.0917e+08, ring_f_2 = 6.9850e+08, ring_f_3 = 6.8798e+08, ring_f_4 = 6.7763e+08, ring_f_5 = 6.6744e+08, ring_f_6 = 6.5739e+08, ring_f_7 = 6.4750e+08;
    parameter real ring_f_8 = 6.3776e+08, ring_f_9 = 6.2816e+08, ring_f_10 = 6.1871e+08, ring_f_11 = 6.0940e+08, ring_f_12 = 6.0023e+08, ring_f_13 = 5.9120e+08, ring_f_14 = 5.8230e+08, ring_f_15 = 5.7354e+08;
    parameter real ring_f_16 = 5.6491e+08, ring_f_17 = 5.5641e+08, ring_f_18 = 5.4804e+08, ring_f_19 = 5.3979e+08, ring_f_20 = 5.3167e+08, ring_f_21 = 5.2367e+08, ring_f_22 = 5.1579e+08, ring_f_23 = 5.0803e+08;
    parameter real ring_f_24 = 5.0038e+08, ring_f_25 = 4.9286e+08, ring_f_26 = 4.8544e+08, ring_f_27 = 4.7814e+08, ring_f_28 = 4.7094e+08, ring_f_29 = 4.6385e+08, ring_f_30 = 4.5687e+08, ring_f_31 = 4.5000e+08;

    parameter real lock_rel = 0.12;
    parameter real amplitude = 0.5;
    parameter real vlogic = 1.2;
    parameter real sharpness = 6.0;

    integer code;
    real free, f;

    analog begin
        code = (V(t0) > vlogic / 2) + 2 * (V(t1) > vlogic / 2) + 4 * (V(t2) > vlogic / 2)
            + 8 * (V(t3) > vlogic / 2) + 16 * (V(t4) > vlogic / 2);
        case (code)
            0: free = ring_f_0;
            1: free = ring_f_1;
            2: free = ring_f_2;
            3: free = ring_f_3;
            4: free = ring_f_4;
            5: free = ring_f_5;
            6: free = ring_f_6;
            7: free = ring_f_7;
            8: free = ring_f_8;
            9: free = ring_f_9;
            10: free = ring_f_10;
            11: free = ring_f_11;
            12: free = ring_f_12;
            13: free = ring_f_13;
            14: free = ring_f_14;
            15: free = ring_f_15;
            16: free = ring_f_16;
            17: free = ring_f_17;
            18: free = ring_f_18;
            19: free = ring_f_19;
            20: free = ring_f_20;
            21: free = ring_f_21;
            22: free = ring_f_22;
            23: free = ring_f_23;
            24: free = ring_f_24;
            25: free = ring_f_25;
            26: free = ring_f_26;
            27: free = ring_f_27;
            28: free = ring_f_28;
            29: free = ring_f_29;
            30: free = ring_f_30;
            31: free = ring_f_31;
            default: free = ring_f_0;
        endcase
        if (V(en) < vlogic / 2)
            free = 0.0;
        f = free - 2.0 * lock_rel * free * V(injp, injn) / amplitude * sin(4.0 * `M_PI * V(phi));

        if ($abstime <= 0.0)
            I(phi) <+ 1e-3 * V(phi);
        else
            I(phi) <+ 1e-12 * (ddt(V(phi)) - f);

        // six phases 60 degrees apart, feedback from the third node
        V(ph0) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * V(phi))));
        V(ph1) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (V(phi) - 1.0 / 6.0))));
        V(ph2) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (V(phi) - 2.0 / 6.0))));
        V(ph3) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (V(phi) - 3.0 / 6.0))));
        V(ph4) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (V(phi) - 4.0 / 6.0))));
        V(ph5) <+ vlogic / 2 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * (V(phi) - 5.0 / 6.0))));
        V(fbp) <+ V(ph2);
        V(fbn) <+ V(ph5);
    end
endmodule
