`timescale 1ns / 1ps

module pll_ctrl_tb;

    localparam real REF_PERIOD = 1000.0 / 37.5;

    // cold start budget of 32.3 us in reference cycles
    localparam int BUDGET_CYCLES = 1211;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] RATIO = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] TRIM = 4'd3;
    localparam logic [3:0] TRIM_OFFSET0 = 4'd4;
    localparam logic [3:0] PUMP = 4'd7;
    localparam logic [3:0] STATUS = 4'd8;

    localparam logic [3:0] STATE_WAIT_OK = 4'd1;
    localparam logic [3:0] STATE_LOCKED = 4'd10;
    localparam logic [3:0] STATE_FAILED = 4'd11;

    logic clk;
    logic rst_n;
    logic fb;
    logic ok;
    logic wide;
    logic reg_write;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic [7:0] reg_rdata;
    logic en;
    logic vco_en;
    logic pfd_en;
    logic pre;
    logic sel;
    logic div_rst;
    logic [1:0] m;
    logic [4:0] band;
    logic [4:0] trim;
    logic [3:0] pump;
    logic locked;
    logic loss_of_lock;
    logic cal_error;
    logic busy;

    pll_ctrl dut (.*);

    loop_model model (
        .en(en),
        .vco_en(vco_en),
        .pfd_en(pfd_en),
        .pre(pre),
        .sel(sel),
        .div_rst(div_rst),
        .m(m),
        .band(band),
        .trim(trim),
        .pump(pump),
        .ref_clock(clk),
        .fb(fb),
        .wide(wide),
        .ok(ok)
    );

    function automatic logic [3:0] table_code(input logic [1:0] ratio_code, input logic [4:0] band_code);
        logic [3:0] pump_code;
        case ({ratio_code, band_code})
`include "pump_table.svh"
            default: pump_code = 4'd15;
        endcase
        return pump_code;
    endfunction

    // bookkeeping
    int failures;
    int cases;
    int misses;
    int case_failures;
    string case_name;
    string missed;

    // events of the running case, in reference cycles from reset release
    int cycle;
    int lock_cycle;
    int close_cycle;
    int error_cycle;
    int loss_cycle;
    int lock_rises;
    int ok_cycle;
    int trim_start_cycle;
    logic [3:0] pump_at_close;
    logic [4:0] trim_before_ring;
    logic [4:0] trim_at_close;
    real first_error;

    always @(posedge clk) begin
        cycle <= cycle + 1;
    end

    always @(posedge locked) begin
        lock_rises = lock_rises + 1;
        if (lock_cycle < 0) lock_cycle = cycle;
    end
    always @(posedge cal_error) if (error_cycle < 0) error_cycle = cycle;
    always @(posedge loss_of_lock) if (loss_cycle < 0) loss_cycle = cycle;
    always @(posedge ok) if (ok_cycle < 0) ok_cycle = cycle;
    always @(posedge pfd_en) begin
        if (close_cycle < 0) close_cycle = cycle;
        pump_at_close = pump;
        trim_at_close = trim;
    end

    // the first detector edge comes on the next reference edge, its error once fb follows
    always @(posedge pfd_en) begin
        repeat (2) @(posedge clk);
        first_error = model.phase_error;
    end
    always @(posedge clk) begin
        if (dut.state == 4'd3 && trim_start_cycle < 0) trim_start_cycle = cycle;
        if (dut.state == 4'd5) trim_before_ring = trim;
    end

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("  MISS %s: %s", case_name, what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases = cases + 1;
        rst_n = 1'b0;
        reg_write = 1'b0;
        reg_addr = STATUS;
        reg_wdata = 8'd0;
        model.frequency_scale = 1.0;
        model.ring_scale = 1.0;
        model.ring_scale_injected = 1.0;
        model.pump_gain = 1.0;
        model.ok_delay = 550.0;
        model.close_phase = 0.5;
        model.runt_count = 0;
        model.vco_dead = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk);
        cycle = 0;
        lock_cycle = -1;
        close_cycle = -1;
        error_cycle = -1;
        loss_cycle = -1;
        ok_cycle = -1;
        trim_start_cycle = -1;
        lock_rises = 0;
        pump_at_close = 4'hx;
        trim_before_ring = 5'hx;
        trim_at_close = 5'hx;
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        model.power_on();
        cycle = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            misses = misses + 1;
            missed = {missed, " ", case_name};
            $display("case %s: miss (%0d checks)", case_name, case_failures);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_write = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge clk);
        reg_write = 1'b0;
        reg_addr = STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
        reg_addr = STATUS;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_lock_or_error(input int limit);
        int waited;
        waited = 0;
        while (!locked && !cal_error && waited < limit) begin
            @(posedge clk);
            waited = waited + 1;
        end
    endtask

    // expected codes from the model's own figures
    function automatic real band_ghz(input int code);
        return (model.f11[code] + model.f13[code]) / 2.0 * model.frequency_scale;
    endfunction

    function automatic real ring_free_ghz(input int code);
        return model.ring_scale / (1.0 / 0.794 + (1.0 / 0.339 - 1.0 / 0.794) / 31.0 * code);
    endfunction

    function automatic real target_ghz(input int ratio_code);
        return 4.0 * (6 + ratio_code) * 0.0375;
    endfunction

    // nearest code, or its neighbour where the two lie within one count of each other
    function automatic logic near_enough(input int picked, input int nearest, input real picked_distance,
                                         input real nearest_distance, input real count);
        if (picked == nearest) return 1'b1;
        return (picked == nearest - 1 || picked == nearest + 1) && picked_distance - nearest_distance < count;
    endfunction

    function automatic int nearest_band(input int ratio_code);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++) begin
            if ($abs(band_ghz(code) - target_ghz(ratio_code)) < $abs(band_ghz(best) - target_ghz(ratio_code)))
                best = code;
        end
        return best;
    endfunction

    function automatic logic band_expected(input int ratio_code, input int picked);
        int best;
        real target;
        best = nearest_band(ratio_code);
        target = target_ghz(ratio_code);
        return near_enough(picked, best, $abs(band_ghz(picked) - target), $abs(band_ghz(best) - target),
                           target / 64.0);
    endfunction

    function automatic logic trim_expected(input int ratio_code, input int offset, input int picked);
        int best;
        real target;
        target = target_ghz(ratio_code) / 2.0 * (1.0 + offset / 64.0);
        best = 0;
        for (int code = 1; code < 32; code++) begin
            if ($abs(ring_free_ghz(code) - target) < $abs(ring_free_ghz(best) - target)) best = code;
        end
        return near_enough(picked, best, $abs(ring_free_ghz(picked) - target),
                           $abs(ring_free_ghz(best) - target), target / 64.0);
    endfunction

    // a cold start that must lock inside the budget with the expected codes
    task automatic cold_start(input int ratio_code, input int offset);
        logic [7:0] data;
        if (ratio_code != 2) write_register(RATIO, 8'(ratio_code));
        if (offset != 0) write_register(TRIM_OFFSET0 + 4'(ratio_code), 8'(offset));
        if (ratio_code != 2 || offset != 0) begin
            cycle = 0;
            lock_cycle = -1;
            close_cycle = -1;
            trim_start_cycle = -1;
        end
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked");
        check(cal_error === 1'b0, "no calibration error");
        check(lock_cycle >= 0 && lock_cycle <= BUDGET_CYCLES,
              $sformatf("lock at cycle %0d within the budget of %0d", lock_cycle, BUDGET_CYCLES));
        check(m == 2'(ratio_code), "m follows the ratio");
        check(trim_expected(ratio_code, offset, trim), $sformatf("trim %0d is the nearest code", trim));
        check(band_expected(ratio_code, band), $sformatf("band %0d is the nearest code", band));
        check(pump == table_code(2'(ratio_code), band), $sformatf("pump %0d from the table", pump));
        check(pump_at_close == 4'd4, "closing at pump code 4");
        wait_cycles(300);
        check(locked === 1'b1 && lock_rises == 1, "lock held");
        check(loss_of_lock === 1'b0 && busy === 1'b0, "no loss of lock, not busy");
        check($abs(model.phase_error) < 0.1, $sformatf("phase error %.3f ns inside 100 ps", model.phase_error));
        check(model.vctrl > 0.6 && model.vctrl < 1.8, $sformatf("vctrl %.3f V inside the window", model.vctrl));
        read_register(STATUS, data);
        check(data == {STATE_LOCKED, 4'b0001}, $sformatf("status reads %02h", data));
        $display("  %s: trim %0d band %0d pump %0d, lock at cycle %0d (%.2f us), vctrl %.3f V, phase error %.1f ps",
                 case_name, trim, band, pump, lock_cycle, lock_cycle * REF_PERIOD / 1000.0, model.vctrl,
                 model.phase_error * 1000.0);
    endtask

    // oscillator scale that puts the target at a share of the step above band code at vpre
    function automatic real scale_for(input int ratio_code, input int code, input real share);
        real low;
        real high;
        low = (model.f11[code] + model.f13[code]) / 2.0;
        high = (model.f11[code + 1] + model.f13[code + 1]) / 2.0;
        return target_ghz(ratio_code) / (low + share * (high - low));
    endfunction

    initial begin
        logic [7:0] data;
        int code;
        int band_before;
        logic [3:0] low_end_pump;
        failures = 0;
        cases = 0;
        misses = 0;
        missed = "";

        // registers after reset
        begin_case("register_reset");
        release_reset();
        read_register(CTRL, data);
        check(data == 8'h02, $sformatf("CTRL reads %02h, auto_recal set", data));
        read_register(RATIO, data);
        check(data == 8'h02, $sformatf("RATIO reads %02h", data));
        read_register(PUMP, data);
        check(data == 8'h0b, $sformatf("PUMP reads %02h, code 11", data));
        read_register(TRIM_OFFSET0 + 4'd1, data);
        check(data == 8'h00, "TRIM_OFFSET1 reads 0");
        check(pre === 1'b1 && vco_en === 1'b0 && pfd_en === 1'b0 && div_rst === 1'b1, "preset, all off");
        end_case();

        for (int ratio_code = 0; ratio_code < 3; ratio_code++) begin
            begin_case($sformatf("cold_start_ratio%0d", ratio_code));
            release_reset();
            cold_start(ratio_code, 0);
            end_case();
        end

        begin_case("trim_offset_ratio1");
        release_reset();
        cold_start(1, 3);
        end_case();

        // target just under the upper band: the nearer-code compare must not strand vctrl
        begin_case("band_step_top");
        code = nearest_band(2);
        model.frequency_scale = scale_for(2, code, 0.9);
        release_reset();
        cold_start(2, 0);
        check((band == 5'(code) || band == 5'(code + 1))
              && $abs(band_ghz(band) / target_ghz(2) - 1.0) <= (band_ghz(code + 1) / band_ghz(code) - 1.0) / 2.0 + 1.0 / 64.0,
              $sformatf("band %0d of %0d and %0d within half a step and one count", band, code, code + 1));
        check(model.vctrl > 0.6 && model.vctrl < 1.8, $sformatf("vctrl %.3f V inside the window", model.vctrl));
        end_case();

        // the band search lands near either end of the table
        begin_case("pump_table_low_end");
        model.frequency_scale = scale_for(0, 1, 0.3);
        release_reset();
        cold_start(0, 0);
        check(band <= 5'd2, $sformatf("band %0d near code 0", band));
        low_end_pump = pump;
        end_case();

        begin_case("pump_table_high_end");
        model.frequency_scale = scale_for(2, 29, 0.6);
        release_reset();
        cold_start(2, 0);
        check(band >= 5'd29, $sformatf("band %0d near code 31", band));
        check(pump > low_end_pump, $sformatf("pump %0d above the fast end's %0d", pump, low_end_pump));
        end_case();

        // ring centred low once injected: the check moves the trim to faster codes
        begin_case("ring_off_centre");
        model.ring_scale_injected = 0.88;
        release_reset();
        wait_lock_or_error(2500);
        check(locked === 1'b1 && cal_error === 1'b0, "locked after the ring check");
        check(trim_at_close < trim_before_ring && trim_before_ring - trim_at_close <= 4,
              $sformatf("trim moved from %0d to %0d", trim_before_ring, trim_at_close));
        end_case();

        // widest first error at ratio 0: rst falls just after a cml_div2 edge, the counter misses
        // the next one, and fb trails the first detector edge by about 4.7 ns, as on the cells
        begin_case("closing_widest_error");
        model.close_phase = 0.98;
        release_reset();
        write_register(RATIO, 8'd0);
        cycle = 0;
        lock_cycle = -1;
        close_cycle = -1;
        wait_lock_or_error(2000);
        check(locked === 1'b1 && cal_error === 1'b0, "locked");
        check(first_error > 4.5 && first_error < 4.9, $sformatf("first error %.3f ns", first_error));
        check(pump_at_close == 4'd4, "closing at pump code 4");
        check(close_cycle >= 0 && lock_cycle - close_cycle <= 258,
              $sformatf("lock %0d cycles after closing", lock_cycle - close_cycle));
        wait_cycles(300);
        check(locked === 1'b1 && lock_rises == 1 && $abs(model.phase_error) < 0.1, "lock held");
        $display("  %s: first error %.3f ns, lock %0d cycles after closing, vctrl %.3f V",
                 case_name, first_error, lock_cycle - close_cycle, model.vctrl);
        end_case();

        begin_case("ring_check_fails");
        model.ring_scale_injected = 0.65;
        release_reset();
        wait_lock_or_error(2500);
        check(cal_error === 1'b1 && locked === 1'b0, "calibration error");
        check(close_cycle < 0, "the loop never closed");
        check(trim_before_ring - trim == 4, $sformatf("four moves from %0d to %0d", trim_before_ring, trim));
        check(busy === 1'b0 && dut.state == STATE_FAILED, "stopped, not busy");
        end_case();

        // band held one step short, vctrl rails about 3 % low: no lock, timeout
        begin_case("false_lock");
        code = nearest_band(2);
        model.frequency_scale = 0.97 * target_ghz(2) / (model.f18[code - 1]);
        release_reset();
        write_register(BAND, 8'h80 | 8'(code - 1));
        wait_lock_or_error(3000);
        check(lock_rises == 0, "never locked");
        check(cal_error === 1'b1, "calibration error");
        check(close_cycle >= 0 && error_cycle - close_cycle >= 1023 && error_cycle - close_cycle <= 1027,
              $sformatf("timeout %0d cycles after closing", error_cycle - close_cycle));
        end_case();

        // count off by exactly two in 128, neither lock nor loss, so the timeout ends it
        begin_case("stuck_count");
        code = nearest_band(2);
        model.frequency_scale = (1.0 - 2.0 / 128.0) * target_ghz(2) / (model.f18[code - 1]);
        release_reset();
        write_register(BAND, 8'h80 | 8'(code - 1));
        wait_lock_or_error(3000);
        check(lock_rises == 0 && loss_cycle < 0, "neither lock nor loss of lock");
        check(cal_error === 1'b1, "calibration error");
        check(close_cycle >= 0 && error_cycle - close_cycle >= 1023 && error_cycle - close_cycle <= 1027,
              $sformatf("timeout %0d cycles after closing", error_cycle - close_cycle));
        end_case();

        // ok late: nothing is counted before it
        begin_case("ok_late");
        model.ok_delay = 10000.0;
        release_reset();
        wait_cycles(300);
        check(busy === 1'b1 && dut.state == STATE_WAIT_OK && vco_en === 1'b0 && pre === 1'b1,
              "waiting for ok");
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked");
        check(trim_start_cycle - ok_cycle >= 64 && trim_start_cycle - ok_cycle <= 68,
              $sformatf("trim search %0d cycles after ok", trim_start_cycle - ok_cycle));
        check(trim_expected(2, 0, trim) && band_expected(2, band), "codes as in a cold start");
        check(lock_cycle - ok_cycle <= BUDGET_CYCLES - 21, $sformatf("lock %0d cycles after ok", lock_cycle - ok_cycle));
        end_case();

        // target below band 0
        begin_case("below_band0_reachable");
        model.frequency_scale = 1.03 * target_ghz(0) / band_ghz(0);
        release_reset();
        write_register(RATIO, 8'd0);
        wait_lock_or_error(2500);
        check(band == 5'd0 && locked === 1'b1 && cal_error === 1'b0, $sformatf("band %0d and locked", band));
        end_case();

        begin_case("below_band0_error");
        model.frequency_scale = 1.15 * target_ghz(0) / band_ghz(0);
        release_reset();
        write_register(RATIO, 8'd0);
        wait_lock_or_error(2500);
        check(band == 5'd0, $sformatf("band %0d", band));
        check(cal_error === 1'b1 && close_cycle < 0, "calibration error before closing");
        end_case();

        // RATIO = 3 is refused, a valid write restarts
        begin_case("ratio_three");
        release_reset();
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked");
        write_register(RATIO, 8'd3);
        read_register(RATIO, data);
        check(data == 8'd2 && m == 2'd2, $sformatf("RATIO reads %0d after 3", data));
        wait_cycles(4);
        check(locked === 1'b1 && busy === 1'b0, "no restart");
        write_register(RATIO, 8'd1);
        wait_cycles(2);
        check(busy === 1'b1 && locked === 1'b0 && m == 2'd1, "a valid write restarts");
        lock_cycle = -1;
        wait_lock_or_error(2000);
        check(locked === 1'b1 && band_expected(1, band), "locked again at ratio 1");
        end_case();

        // runt edges after every selector change must not move the codes
        begin_case("runt_edges");
        model.runt_count = 3;
        release_reset();
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked");
        check(trim_expected(2, 0, trim) && band_expected(2, band), $sformatf("trim %0d band %0d", trim, band));
        end_case();

        // loss of lock: the oscillator drops 8 %, beyond what vctrl reaches
        begin_case("loss_auto_recal");
        release_reset();
        wait_lock_or_error(2000);
        band_before = band;
        check(locked === 1'b1, "locked");
        model.frequency_scale = 0.92;
        wait_cycles(200);
        check(loss_of_lock === 1'b1 && locked === 1'b0, "loss of lock");
        lock_cycle = -1;
        wait_lock_or_error(2000);
        check(locked === 1'b1 && band > band_before, $sformatf("recalibrated to band %0d from %0d", band, band_before));
        check(loss_of_lock === 1'b1, "loss of lock held");
        write_register(STATUS, 8'h02);
        wait_cycles(2);
        check(loss_of_lock === 1'b0, "cleared by writing STATUS");
        end_case();

        begin_case("loss_no_recal");
        release_reset();
        write_register(CTRL, 8'h00);
        wait_lock_or_error(2000);
        band_before = band;
        check(locked === 1'b1, "locked");
        model.frequency_scale = 0.92;
        wait_cycles(200);
        check(loss_of_lock === 1'b1 && locked === 1'b0, "loss of lock");
        check(band == band_before && busy === 1'b1 && pfd_en === 1'b1, "no recalibration, loop kept closed");
        wait_lock_or_error(1200);
        check(cal_error === 1'b1 && band == band_before, "timeout after the loss");
        end_case();

        // overrides skip their searches
        begin_case("overrides");
        release_reset();
        write_register(TRIM, 8'h80 | 8'd9);
        write_register(BAND, 8'h80 | 8'(nearest_band(2)));
        write_register(PUMP, 8'h80 | 8'd5);
        write_register(CTRL, 8'h03);
        cycle = 0;
        close_cycle = -1;
        lock_cycle = -1;
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked");
        check(trim == 5'd9 && band == 5'(nearest_band(2)) && pump == 4'd5, "codes in use are the overrides");
        check(close_cycle >= 0 && close_cycle < 300, $sformatf("closed at cycle %0d without searches", close_cycle));
        read_register(BAND, data);
        check(data == (8'h80 | 8'(nearest_band(2))), $sformatf("BAND reads %02h", data));
        read_register(PUMP, data);
        check(data == 8'h85, $sformatf("PUMP reads %02h", data));
        write_register(PUMP, 8'h80 | 8'd14);
        check(pump == 4'd14, "a new pump override takes effect");
        write_register(PUMP, 8'h0b);
        check(pump == table_code(2'd2, band), "the table again without the override");
        end_case();

        // dead oscillator: the band search runs out of range
        begin_case("vco_dead");
        model.vco_dead = 1'b1;
        release_reset();
        wait_lock_or_error(2000);
        check(cal_error === 1'b1 && locked === 1'b0, "calibration error");
        check(band == 5'd31 && close_cycle < 0, $sformatf("band %0d, never closed", band));
        read_register(STATUS, data);
        check(data == {STATE_FAILED, 4'b0100}, $sformatf("status reads %02h", data));
        end_case();

        // power-down and back
        begin_case("power_down");
        release_reset();
        wait_lock_or_error(2000);
        write_register(CTRL, 8'h06);
        wait_cycles(2);
        check(en === 1'b0 && vco_en === 1'b0 && pfd_en === 1'b0 && locked === 1'b0 && busy === 1'b0, "all off");
        write_register(CTRL, 8'h02);
        lock_cycle = -1;
        wait_lock_or_error(2000);
        check(locked === 1'b1, "locked again");
        end_case();

        if (misses == 0) missed = " none";
        $display("missed:%s", missed);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
