`include "disciplines.vams"
`include "constants.vams"

// ring oscillator as a phase integrator, excess phase in cycles on phi
module vco_phase(vctrl, outp, outn);
    inout vctrl, outp, outn;
    electrical vctrl, outp, outn;
    electrical phi;

    parameter real f0 = 1.2e9;
    parameter real kvco_rel = 0.11;
    parameter real vmid = 1.2;
    parameter real fmin = 0.2e9;
    parameter real vhigh = 2.5;
    parameter real swing = 0.5;
    parameter real sharpness = 8.0;

    real f, v;

    analog begin
        v = V(vctrl);
        f = f0 * (1.0 + kvco_rel * (v - vmid));
        if (f < fmin)
            f = fmin;

        // the operating point pins the excess phase at zero
        if ($abstime <= 0.0)
            I(phi) <+ 1e-3 * V(phi);
        else
            I(phi) <+ 1e-12 * (ddt(V(phi)) - (f - f0));

        V(outp) <+ vhigh - swing / 2.0 + swing / 2.0 * tanh(sharpness * sin(2.0 * `M_PI * (f0 * $abstime + V(phi))));
        V(outn) <+ vhigh - swing / 2.0 - swing / 2.0 * tanh(sharpness * sin(2.0 * `M_PI * (f0 * $abstime + V(phi))));
    end
endmodule
