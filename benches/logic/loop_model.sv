`timescale 1ns / 1ps

module loop_model (
    input  logic       en,
    input  logic       vco_en,
    input  logic       pfd_en,
    input  logic       pre,
    input  logic       sel,
    input  logic       div_rst,
    input  logic [1:0] m,
    input  logic [4:0] band,
    input  logic [4:0] trim,
    input  logic [3:0] pump,
    output logic       ref_clock,
    output logic       fb,
    output logic       wide,
    output logic       ok
);

    // reference and step
    localparam real REF_PERIOD = 1000.0 / 37.5;
    localparam real STEP = 0.5;

    // filter and pump, the architecture's loop values
    localparam real R1 = 20.0e3;
    localparam real C1 = 24.0e-12;
    localparam real C2 = 0.5e-12;
    localparam real PUMP_UNIT = 12.5e-6;
    localparam real VPRE = 1.2;
    localparam real PUMP_LOW = 0.4;
    localparam real PUMP_HIGH = 2.0;

    // detector's wide threshold in phase offset and the dividers' delay from their first counted
    // edge to fb, schematic at tt (phase detector wide note, loop closing note)
    localparam real WIDE_THRESHOLD = 0.45;
    localparam real DIVIDER_DELAY = 0.35;

    // divider ring: 1 / (a + b code) through the schematic's 794 MHz at code 0 and 339 MHz at
    // code 31 (ilfd trim codes testbench, typical), locking half-range 10 %
    localparam real RING_DELAY0 = 1.0 / 0.794;
    localparam real RING_DELAY_STEP = (1.0 / 0.339 - 1.0 / 0.794) / 31.0;
    localparam real RING_LOCK = 0.10;

    // oscillator in GHz at vctrl 0.6, 1.1, 1.3 and 1.8 V by band
    real f06 [32];
    real f11 [32];
    real f13 [32];
    real f18 [32];

    // vco bench, schematic, typical corner
    initial begin
        f06[0] = 0.6684; f11[0] = 0.7046; f13[0] = 0.7217; f18[0] = 0.7684;
        f06[1] = 0.6805; f11[1] = 0.7174; f13[1] = 0.7348; f18[1] = 0.7824;
        f06[2] = 0.6931; f11[2] = 0.7307; f13[2] = 0.7484; f18[2] = 0.7969;
        f06[3] = 0.7061; f11[3] = 0.7445; f13[3] = 0.7625; f18[3] = 0.8119;
        f06[4] = 0.7199; f11[4] = 0.7590; f13[4] = 0.7774; f18[4] = 0.8278;
        f06[5] = 0.7340; f11[5] = 0.7739; f13[5] = 0.7927; f18[5] = 0.8441;
        f06[6] = 0.7486; f11[6] = 0.7893; f13[6] = 0.8084; f18[6] = 0.8609;
        f06[7] = 0.7638; f11[7] = 0.8054; f13[7] = 0.8249; f18[7] = 0.8784;
        f06[8] = 0.7802; f11[8] = 0.8226; f13[8] = 0.8426; f18[8] = 0.8973;
        f06[9] = 0.7967; f11[9] = 0.8401; f13[9] = 0.8605; f18[9] = 0.9164;
        f06[10] = 0.8139; f11[10] = 0.8582; f13[10] = 0.8791; f18[10] = 0.9362;
        f06[11] = 0.8319; f11[11] = 0.8772; f13[11] = 0.8985; f18[11] = 0.9569;
        f06[12] = 0.8511; f11[12] = 0.8974; f13[12] = 0.9192; f18[12] = 0.9790;
        f06[13] = 0.8707; f11[13] = 0.9181; f13[13] = 0.9404; f18[13] = 1.0016;
        f06[14] = 0.8912; f11[14] = 0.9398; f13[14] = 0.9626; f18[14] = 1.0252;
        f06[15] = 0.9128; f11[15] = 0.9625; f13[15] = 0.9859; f18[15] = 1.0499;
        f06[16] = 0.9357; f11[16] = 0.9868; f13[16] = 1.0108; f18[16] = 1.0765;
        f06[17] = 0.9595; f11[17] = 1.0118; f13[17] = 1.0364; f18[17] = 1.1037;
        f06[18] = 0.9844; f11[18] = 1.0380; f13[18] = 1.0632; f18[18] = 1.1323;
        f06[19] = 1.0106; f11[19] = 1.0657; f13[19] = 1.0915; f18[19] = 1.1623;
        f06[20] = 1.0388; f11[20] = 1.0954; f13[20] = 1.1220; f18[20] = 1.1948;
        f06[21] = 1.0680; f11[21] = 1.1261; f13[21] = 1.1534; f18[21] = 1.2281;
        f06[22] = 1.0987; f11[22] = 1.1585; f13[22] = 1.1865; f18[22] = 1.2633;
        f06[23] = 1.1313; f11[23] = 1.1927; f13[23] = 1.2215; f18[23] = 1.3004;
        f06[24] = 1.1671; f11[24] = 1.2304; f13[24] = 1.2601; f18[24] = 1.3414;
        f06[25] = 1.2038; f11[25] = 1.2689; f13[25] = 1.2995; f18[25] = 1.3831;
        f06[26] = 1.2427; f11[26] = 1.3097; f13[26] = 1.3413; f18[26] = 1.4272;
        f06[27] = 1.2841; f11[27] = 1.3532; f13[27] = 1.3856; f18[27] = 1.4740;
        f06[28] = 1.3293; f11[28] = 1.4006; f13[28] = 1.4340; f18[28] = 1.5252;
        f06[29] = 1.3764; f11[29] = 1.4499; f13[29] = 1.4844; f18[29] = 1.5782;
        f06[30] = 1.4268; f11[30] = 1.5026; f13[30] = 1.5381; f18[30] = 1.6347;
        f06[31] = 1.4808; f11[31] = 1.5589; f13[31] = 1.5954; f18[31] = 1.6947;
    end

    // knobs set by the testbench
    real frequency_scale;
    real ring_scale;
    real ring_scale_injected;
    real pump_gain;
    real ok_delay;
    real close_phase;
    int runt_count;
    logic vco_dead;

    // state
    real vctrl;
    real v1;
    real fb_phase;
    real pulse_charge;
    real up_start;
    real dn_start;
    logic up;
    logic dn;
    real wide_until;
    real en_time;
    real last_ref;
    real last_fb;
    real phase_error;
    logic sel_last;
    logic div_rst_last;

    function automatic real oscillator_ghz(input int code, input real voltage);
        real v;
        real f;
        v = voltage < 0.6 ? 0.6 : (voltage > 1.8 ? 1.8 : voltage);
        if (v < 1.1) begin
            f = f06[code] + (f11[code] - f06[code]) * (v - 0.6) / 0.5;
        end else if (v < 1.3) begin
            f = f11[code] + (f13[code] - f11[code]) * (v - 1.1) / 0.2;
        end else begin
            f = f13[code] + (f18[code] - f13[code]) * (v - 1.3) / 0.5;
        end
        return f * frequency_scale;
    endfunction

    function automatic real ring_free_ghz(input int code, input logic injected);
        real f;
        f = ring_scale / (RING_DELAY0 + RING_DELAY_STEP * code);
        return injected ? f * ring_scale_injected : f;
    endfunction

    // Adler: inside the locking range the ring follows half the injected rate, outside it beats
    function automatic real ring_ghz(input real injected_ghz, input real free_ghz);
        real delta;
        real half_range;
        delta = injected_ghz / 2.0 - free_ghz;
        half_range = RING_LOCK * free_ghz;
        if (delta <= half_range && delta >= -half_range) begin
            return injected_ghz / 2.0;
        end
        return delta > 0 ? injected_ghz / 2.0 - $sqrt(delta * delta - half_range * half_range)
                         : injected_ghz / 2.0 + $sqrt(delta * delta - half_range * half_range);
    endfunction

    function automatic real feedback_ghz();
        real oscillator;
        real divider_input;
        oscillator = (vco_en && !vco_dead) ? oscillator_ghz(band, vctrl) : 0.0;
        if (sel) begin
            divider_input = oscillator;
        end else if (vco_en && !vco_dead) begin
            divider_input = ring_ghz(oscillator, ring_free_ghz(trim, 1'b1));
        end else begin
            divider_input = ring_free_ghz(trim, 1'b0);
        end
        return divider_input / (2.0 * (6.0 + m));
    endfunction

    initial begin
        frequency_scale = 1.0;
        ring_scale = 1.0;
        ring_scale_injected = 1.0;
        pump_gain = 1.0;
        ok_delay = 550.0;
        close_phase = 0.5;
        runt_count = 0;
        vco_dead = 1'b0;
        vctrl = 0.0;
        v1 = 0.0;
        fb_phase = 0.0;
        pulse_charge = 0.0;
        up = 1'b0;
        dn = 1'b0;
        up_start = 0.0;
        dn_start = 0.0;
        wide_until = -1.0;
        en_time = 0.0;
        last_ref = 0.0;
        last_fb = 0.0;
        phase_error = 0.0;
        ref_clock = 1'b0;
        fb = 1'b0;
        wide = 1'b0;
        ok = 1'b0;
        sel_last = 1'b0;
        div_rst_last = 1'b1;
    end

    always #(REF_PERIOD / 2.0) ref_clock = !ref_clock;

    always @(posedge en) en_time = $realtime;

    // bias start from the testbench's power-on
    task automatic power_on();
        en_time = $realtime;
    endtask

    // tri-state detector with its wide output
    always @(posedge ref_clock) begin
        last_ref = $realtime;
        if (pfd_en) begin
            if (dn) begin
                pulse_charge = pulse_charge - (last_ref - dn_start);
                dn = 1'b0;
                phase_error = last_fb - last_ref;
            end else begin
                up = 1'b1;
                up_start = last_ref;
            end
        end
    end

    always @(posedge fb) begin
        last_fb = $realtime;
        if (pfd_en) begin
            if (up) begin
                pulse_charge = pulse_charge + (last_fb - up_start);
                up = 1'b0;
                phase_error = last_fb - last_ref;
            end else begin
                dn = 1'b1;
                dn_start = last_fb;
            end
        end
    end

    always @(negedge pfd_en) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // runt edges after a selector change
    always @(sel) begin
        for (int i = 0; i < runt_count; i++) begin
            #0.3 fb = 1'b1;
            #0.3 fb = 1'b0;
        end
    end

    // fb edges fall inside the step that schedules them
    real rise_at;
    real fall_at;
    event rise_scheduled;
    event fall_scheduled;

    always @(rise_scheduled) begin
        #(rise_at - $realtime);
        fb = 1'b1;
    end

    always @(fall_scheduled) begin
        #(fall_at - $realtime);
        fb = 1'b0;
    end

    // time step: filter, oscillator phase and fb edges
    always begin : step
        real now;
        real frequency;
        real next_phase;
        real charge;
        real current_r1;
        #(STEP);
        now = $realtime;

        // charge of this step in ns of full pump current
        charge = pulse_charge;
        pulse_charge = 0.0;
        if (up) begin
            charge = charge + (now - (up_start > now - STEP ? up_start : now - STEP));
        end
        if (dn) begin
            charge = charge - (now - (dn_start > now - STEP ? dn_start : now - STEP));
        end

        if (pre || !en) begin
            vctrl = en ? VPRE : 0.0;
            v1 = vctrl;
        end else begin
            current_r1 = (vctrl - v1) / R1;
            vctrl = vctrl + (charge * 1e-9 * (pump + 1) * PUMP_UNIT * pump_gain - current_r1 * STEP * 1e-9) / C2;
            v1 = v1 + current_r1 * STEP * 1e-9 / C1;
            if (vctrl < PUMP_LOW) vctrl = PUMP_LOW;
            if (vctrl > PUMP_HIGH) vctrl = PUMP_HIGH;
        end

        // a pulse longer than the threshold holds wide for the next reference period
        if (up && now - up_start >= WIDE_THRESHOLD) begin
            wide_until = up_start + WIDE_THRESHOLD + REF_PERIOD;
        end
        if (dn && now - dn_start >= WIDE_THRESHOLD) begin
            wide_until = dn_start + WIDE_THRESHOLD + REF_PERIOD;
        end
        ok = en && (now - en_time >= ok_delay);
        wide = pfd_en && (now < wide_until);

        // tspc_div held. The cell misses the first cml_div2 edge after release, which comes
        // close_phase of a period later, so fb's first rise that the detector sees comes M periods
        // after that edge plus the dividers' delay. The phase also crosses zero close_phase after
        // release, a rise that falls before the detector is enabled and so stands for that edge.
        if (div_rst) begin
            fb_phase = -close_phase / (6.0 + m) - DIVIDER_DELAY * feedback_ghz();
            fb = 1'b0;
        end else begin
            frequency = feedback_ghz();
            next_phase = fb_phase + frequency * STEP;
            if ($floor(next_phase) > $floor(fb_phase)) begin
                rise_at = now + ($floor(next_phase) - fb_phase) / frequency;
                -> rise_scheduled;
            end
            if ($floor(next_phase - 0.5) > $floor(fb_phase - 0.5)) begin
                fall_at = now + ($floor(next_phase - 0.5) + 0.5 - fb_phase) / frequency;
                -> fall_scheduled;
            end
            fb_phase = next_phase;
        end
    end

endmodule
