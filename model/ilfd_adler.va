`include "disciplines.vams"
`include "constants.vams"

// divider ring after Adler: its phase (cycles, on phi) is pulled towards half the injected phase
module ilfd_adler(phi_inj, inj, en, t0, t1, t2, t3, t4, emit, phi, half);
    inout phi_inj, inj, en, t0, t1, t2, t3, t4, emit, phi, half;
    electrical phi_inj, inj, en, t0, t1, t2, t3, t4, emit, phi, half;

    // free-running frequency by trim code, injection at its DC bias
    parameter real ring_f_0 = 0.6e9, ring_f_1 = 0.6e9, ring_f_2 = 0.6e9, ring_f_3 = 0.6e9, ring_f_4 = 0.6e9, ring_f_5 = 0.6e9, ring_f_6 = 0.6e9, ring_f_7 = 0.6e9;
    parameter real ring_f_8 = 0.6e9, ring_f_9 = 0.6e9, ring_f_10 = 0.6e9, ring_f_11 = 0.6e9, ring_f_12 = 0.6e9, ring_f_13 = 0.6e9, ring_f_14 = 0.6e9, ring_f_15 = 0.6e9;
    parameter real ring_f_16 = 0.6e9, ring_f_17 = 0.6e9, ring_f_18 = 0.6e9, ring_f_19 = 0.6e9, ring_f_20 = 0.6e9, ring_f_21 = 0.6e9, ring_f_22 = 0.6e9, ring_f_23 = 0.6e9;
    parameter real ring_f_24 = 0.6e9, ring_f_25 = 0.6e9, ring_f_26 = 0.6e9, ring_f_27 = 0.6e9, ring_f_28 = 0.6e9, ring_f_29 = 0.6e9, ring_f_30 = 0.6e9, ring_f_31 = 0.6e9;

    parameter real lock_rel = 0.12;
    parameter real vlogic = 1.2;
    parameter real edge_step = 1e-12;

    integer code;
    real free, lock, f, turns, rest;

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

        // no pull while the oscillator is off
        lock = lock_rel * free;
        if (V(inj) < vlogic / 2)
            lock = 0.0;
        f = free - lock * sin(2.0 * `M_PI * (V(phi) - 0.5 * V(phi_inj)));

        if ($abstime <= 0.0)
            I(phi) <+ 1e-3 * V(phi);
        else
            I(phi) <+ 1e-12 * (ddt(V(phi)) - f);

        // the toggle of cml_div2 on the ring's phase, with a time point just after every edge
        turns = 0.5 * V(phi);
        rest = turns - floor(turns);
        if (V(emit) > vlogic / 2) begin
            V(half) <+ (rest < 0.5) ? vlogic : 0.0;
            if (f > 1e6)
                $bound_step((1.0 + floor(V(phi)) - V(phi)) / f + edge_step);
        end else
            V(half) <+ 0.0;
    end
endmodule
