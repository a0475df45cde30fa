`timescale 1ns / 1ps

module pll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       ok,
    input  logic       wide,
    input  logic       reg_write,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       vco_en,
    output logic       pfd_en,
    output logic       pre,
    output logic       sel,
    output logic       div_rst,
    output logic [1:0] m,
    output logic [4:0] band,
    output logic [4:0] trim,
    output logic [3:0] pump,
    output logic       locked,
    output logic       loss_of_lock,
    output logic       cal_error,
    output logic       busy
);

    // register addresses
    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_RATIO = 4'd1;
    localparam logic [3:0] ADDR_BAND = 4'd2;
    localparam logic [3:0] ADDR_TRIM = 4'd3;
    localparam logic [3:0] ADDR_TRIM_OFFSET0 = 4'd4;
    localparam logic [3:0] ADDR_TRIM_OFFSET1 = 4'd5;
    localparam logic [3:0] ADDR_TRIM_OFFSET2 = 4'd6;
    localparam logic [3:0] ADDR_PUMP = 4'd7;
    localparam logic [3:0] ADDR_STATUS = 4'd8;

    // sequence lengths in reference cycles
    localparam int SETTLE_CYCLES = 64;
    localparam int DISCARD_CYCLES = 8;
    localparam int TRIM_WINDOW = 64;
    localparam int BAND_WINDOW = 32;
    localparam int DIRECT_WINDOW = 32;
    localparam int RING_WINDOW = 64;
    localparam int RING_MOVES = 4;
    localparam int CLOSE_HOLD = 2;
    localparam int SOFT_LOW_CYCLES = 8;
    localparam logic [3:0] SOFT_PUMP = 4'd4;
    localparam int LOCK_WINDOW = 128;
    localparam int LOCK_WIDE_LOW = 64;
    localparam int LOSS_WIDE_HIGH = 16;
    localparam int TIMEOUT_CYCLES = 1024;

    // count targets
    // trim search: fb = f_ring / (2 M), 64 (1 + offset) in 64 cycles, a higher trim code is slower
    // band search: fb = f_osc / (2 M) = 2 f_ref, 64 in 32 cycles, a higher band code is faster
    // closed loop: fb = f_osc / (4 M) = f_ref, 128 in 128 cycles
    localparam logic signed [11:0] TRIM_TARGET = 12'sd64;
    localparam logic signed [11:0] BAND_TARGET = 12'sd64;
    localparam logic signed [11:0] LOCK_TARGET = 12'sd128;

    // a search that ends on its first or last code is an error when the count misses the target
    // by more than this. The band tolerance is what vctrl reaches about vpre (6.5 %), the trim
    // tolerance keeps the ring's locking margin.
    localparam logic signed [11:0] TRIM_TOLERANCE = 12'sd2;
    localparam logic signed [11:0] BAND_TOLERANCE = 12'sd4;

    typedef enum logic [3:0] {
        OFF = 4'd0,
        WAIT_OK = 4'd1,
        SETTLE = 4'd2,
        TRIM_SEARCH = 4'd3,
        BAND_SEARCH = 4'd4,
        PUMP_SELECT = 4'd5,
        RING_CHECK = 4'd6,
        CLOSE = 4'd7,
        SOFT_CLOSE = 4'd8,
        ACQUIRE = 4'd9,
        LOCKED = 4'd10,
        FAILED = 4'd11
    } state_t;

    function automatic logic [3:0] pump_table(input logic [1:0] ratio_code, input logic [4:0] band_code);
        logic [3:0] pump_code;
        case ({ratio_code, band_code})
`include "pump_table.svh"
            default: pump_code = 4'd11;
        endcase
        return pump_code;
    endfunction

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--) begin
            binary[i] = binary[i + 1] ^ gray[i];
        end
        return binary;
    endfunction

    function automatic logic signed [11:0] magnitude(input logic signed [11:0] value);
        return value < 0 ? -value : value;
    endfunction

    // fb counter in its own domain
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary + 10'd1;
            fb_gray <= (fb_binary + 10'd1) ^ ((fb_binary + 10'd1) >> 1);
        end
    end

    // synchronisers
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [1:0] ok_sync;
    logic [1:0] wide_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            ok_sync <= '0;
            wide_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
            ok_sync <= {ok_sync[0], ok};
            wide_sync <= {wide_sync[0], wide};
        end
    end

    logic [9:0] fb_count;
    logic ok_ref;
    logic wide_ref;

    assign fb_count = gray_to_binary(gray_sync);
    assign ok_ref = ok_sync[1];
    assign wide_ref = wide_sync[1];

    // registers
    logic auto_recal;
    logic power_down;
    logic [1:0] ratio;
    logic band_override;
    logic [4:0] band_register;
    logic trim_override;
    logic [4:0] trim_register;
    logic [7:0] trim_offset [3];
    logic pump_override;
    logic [3:0] pump_register;
    logic start_request;
    logic clear_loss;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_recal <= 1'b1;
            power_down <= 1'b0;
            ratio <= 2'd2;
            band_override <= 1'b0;
            band_register <= '0;
            trim_override <= 1'b0;
            trim_register <= '0;
            trim_offset[0] <= '0;
            trim_offset[1] <= '0;
            trim_offset[2] <= '0;
            pump_override <= 1'b0;
            pump_register <= 4'd11;
            start_request <= 1'b0;
            clear_loss <= 1'b0;
        end else begin
            start_request <= 1'b0;
            clear_loss <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        start_request <= reg_wdata[0];
                        auto_recal <= reg_wdata[1];
                        power_down <= reg_wdata[2];
                    end
                    // ratio 3 would leave tspc_div undefined, so the write is dropped
                    ADDR_RATIO: begin
                        if (reg_wdata[1:0] != 2'd3) begin
                            ratio <= reg_wdata[1:0];
                            start_request <= 1'b1;
                        end
                    end
                    ADDR_BAND: begin
                        band_override <= reg_wdata[7];
                        band_register <= reg_wdata[4:0];
                    end
                    ADDR_TRIM: begin
                        trim_override <= reg_wdata[7];
                        trim_register <= reg_wdata[4:0];
                    end
                    ADDR_TRIM_OFFSET0: trim_offset[0] <= reg_wdata;
                    ADDR_TRIM_OFFSET1: trim_offset[1] <= reg_wdata;
                    ADDR_TRIM_OFFSET2: trim_offset[2] <= reg_wdata;
                    ADDR_PUMP: begin
                        pump_override <= reg_wdata[7];
                        pump_register <= reg_wdata[3:0];
                    end
                    ADDR_STATUS: clear_loss <= reg_wdata[1];
                    default: ;
                endcase
            end
        end
    end

    // sequencer state
    state_t state;
    logic [10:0] timer;
    logic measuring;
    logic [9:0] window_start;
    logic [4:0] search_code;
    logic [4:0] search_probe;
    logic [2:0] search_bit;
    logic search_compare;
    logic known_upper;
    logic [9:0] known_count;
    logic [4:0] trim_found;
    logic [4:0] band_found;
    logic ring_direct_done;
    logic [9:0] direct_count;
    logic [2:0] ring_moves;
    logic ring_faster;
    logic ring_margin;
    logic soft_done;
    logic [6:0] lock_timer;
    logic [9:0] lock_start;
    logic lock_window_clean;
    logic [10:0] timeout_timer;
    logic [6:0] wide_low_run;
    logic [4:0] wide_high_run;
    logic locked_flag;
    logic loss_flag;
    logic error_flag;
    logic div_hold;
    logic pfd_request;
    logic pump_chosen;

    logic [4:0] band_in_use;
    logic [4:0] trim_in_use;
    logic [3:0] pump_in_use;
    logic sel_in_use;

    logic [9:0] window_count;
    logic signed [11:0] window_signed;
    logic signed [11:0] trim_target;
    logic signed [11:0] search_target;
    logic search_slower;
    logic signed [11:0] search_tolerance;
    logic [10:0] search_window;
    logic search_keep;
    logic [4:0] search_next;
    logic signed [11:0] count_lower;
    logic signed [11:0] count_upper;
    logic pick_upper;
    logic [4:0] picked_code;
    logic signed [11:0] picked_count;
    logic range_error;
    logic signed [11:0] ring_error;
    logic signed [11:0] lock_error;
    logic [9:0] lock_count;
    logic restart;
    logic search_done;
    logic [4:0] final_code;
    logic final_error;
    logic [7:0] offset_in_use;
    logic lock_window_end;
    logic lock_event;
    logic loss_event;
    logic code_changed;
    logic [10:0] codes_last;

    assign window_count = fb_count - window_start;
    assign window_signed = {2'b00, window_count};

    always_comb begin
        case (ratio)
            2'd0: offset_in_use = trim_offset[0];
            2'd1: offset_in_use = trim_offset[1];
            default: offset_in_use = trim_offset[2];
        endcase
    end

    // one offset step is 1/64 of the target
    assign trim_target = TRIM_TARGET + {{4{offset_in_use[7]}}, offset_in_use};

    // search direction: the trim search keeps a bit while the ring is still fast enough,
    // the band search while the oscillator is still slow enough
    assign search_slower = (state == TRIM_SEARCH);
    assign search_target = search_slower ? trim_target : BAND_TARGET;
    assign search_tolerance = search_slower ? TRIM_TOLERANCE : BAND_TOLERANCE;
    assign search_window = search_slower ? 11'(TRIM_WINDOW) : 11'(BAND_WINDOW);
    assign search_keep = search_slower ? (window_signed >= search_target) : (window_signed <= search_target);
    assign search_next = search_keep ? search_probe : search_code;

    // nearer code
    assign count_lower = known_upper ? window_signed : {2'b00, known_count};
    assign count_upper = known_upper ? {2'b00, known_count} : window_signed;
    assign pick_upper = magnitude(count_upper - search_target) < magnitude(count_lower - search_target);
    assign picked_code = pick_upper ? search_code + 5'd1 : search_code;
    assign picked_count = pick_upper ? count_upper : count_lower;
    assign range_error = (picked_code == 5'd0 || picked_code == 5'd31)
        && magnitude(picked_count - search_target) > search_tolerance;

    // the last code has no upper neighbour to compare with
    assign search_done = search_compare || (search_bit == 3'd0 && search_keep && search_probe == 5'd31);
    assign final_code = search_compare ? picked_code : 5'd31;
    assign final_error = search_compare ? range_error
        : magnitude(window_signed - search_target) > search_tolerance;

    assign ring_error = window_signed - {2'b00, direct_count};

    assign lock_count = fb_count - lock_start;
    assign lock_error = {2'b00, lock_count} - LOCK_TARGET;

    assign lock_window_end = (lock_timer == 7'(LOCK_WINDOW - 1));
    assign lock_event = state == ACQUIRE && lock_window_end && lock_window_clean && !code_changed
        && magnitude(lock_error) <= 12'sd1 && wide_low_run >= 7'(LOCK_WIDE_LOW);
    assign loss_event = state == LOCKED && (wide_high_run >= 5'(LOSS_WIDE_HIGH)
        || (lock_window_end && lock_window_clean && !code_changed && magnitude(lock_error) > 12'sd1));

    assign restart = start_request || (state != OFF && state != WAIT_OK && state != FAILED && !ok_ref);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT_OK;
            timer <= '0;
            measuring <= 1'b0;
            window_start <= '0;
            search_code <= '0;
            search_probe <= '0;
            search_bit <= '0;
            search_compare <= 1'b0;
            known_upper <= 1'b0;
            known_count <= '0;
            trim_found <= '0;
            band_found <= '0;
            ring_direct_done <= 1'b0;
            direct_count <= '0;
            ring_moves <= '0;
            ring_faster <= 1'b0;
            ring_margin <= 1'b0;
            soft_done <= 1'b0;
            lock_timer <= '0;
            lock_start <= '0;
            lock_window_clean <= 1'b0;
            timeout_timer <= '0;
            locked_flag <= 1'b0;
            loss_flag <= 1'b0;
            error_flag <= 1'b0;
            div_hold <= 1'b1;
            pfd_request <= 1'b0;
            pump_chosen <= 1'b0;
        end else begin
            timer <= timer + 11'd1;

            if (clear_loss) begin
                loss_flag <= 1'b0;
            end

            if (power_down) begin
                state <= OFF;
                locked_flag <= 1'b0;
                div_hold <= 1'b1;
                pfd_request <= 1'b0;
                pump_chosen <= 1'b0;
            end else if (restart) begin
                state <= WAIT_OK;
                locked_flag <= 1'b0;
                error_flag <= 1'b0;
                pump_chosen <= 1'b0;
                if (start_request) begin
                    loss_flag <= 1'b0;
                end
                div_hold <= 1'b1;
                pfd_request <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= WAIT_OK;
                    end

                    WAIT_OK: begin
                        timer <= '0;
                        if (ok_ref) begin
                            state <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        if (timer == 11'(SETTLE_CYCLES - 1)) begin
                            div_hold <= 1'b0;
                            timer <= '0;
                            measuring <= 1'b0;
                            search_code <= '0;
                            search_probe <= 5'b10000;
                            search_bit <= 3'd4;
                            search_compare <= 1'b0;
                            if (!trim_override) begin
                                state <= TRIM_SEARCH;
                            end else if (!band_override) begin
                                state <= BAND_SEARCH;
                            end else begin
                                state <= PUMP_SELECT;
                            end
                        end
                    end

                    // successive approximation, then the nearer of k and k + 1
                    TRIM_SEARCH, BAND_SEARCH: begin
                        if (!measuring) begin
                            if (timer == 11'(DISCARD_CYCLES - 1)) begin
                                measuring <= 1'b1;
                                window_start <= fb_count;
                                timer <= '0;
                            end
                        end else if (timer == search_window - 11'd1) begin
                            measuring <= 1'b0;
                            timer <= '0;
                            if (search_done) begin
                                search_code <= '0;
                                search_probe <= 5'b10000;
                                search_bit <= 3'd4;
                                search_compare <= 1'b0;
                                if (state == TRIM_SEARCH) begin
                                    trim_found <= final_code;
                                end else begin
                                    band_found <= final_code;
                                end
                                if (final_error) begin
                                    state <= FAILED;
                                    error_flag <= 1'b1;
                                end else if (state == TRIM_SEARCH && !band_override) begin
                                    state <= BAND_SEARCH;
                                end else begin
                                    state <= PUMP_SELECT;
                                end
                            end else if (!search_compare) begin
                                known_count <= window_count;
                                known_upper <= !search_keep;
                                search_code <= search_next;
                                if (search_bit != 3'd0) begin
                                    search_bit <= search_bit - 3'd1;
                                    search_probe <= search_next | (5'd1 << (search_bit - 3'd1));
                                end else begin
                                    search_compare <= 1'b1;
                                    search_probe <= search_keep ? search_next + 5'd1 : search_next;
                                end
                            end
                        end
                    end

                    PUMP_SELECT: begin
                        state <= RING_CHECK;
                        pump_chosen <= 1'b1;
                        timer <= '0;
                        measuring <= 1'b0;
                        ring_direct_done <= 1'b0;
                        ring_moves <= '0;
                        ring_margin <= 1'b0;
                    end

                    // direct count with sel high, then the ring path with sel low
                    RING_CHECK: begin
                        if (!measuring) begin
                            if (timer == 11'(DISCARD_CYCLES - 1)) begin
                                measuring <= 1'b1;
                                window_start <= fb_count;
                                timer <= '0;
                            end
                        end else if (!ring_direct_done) begin
                            if (timer == 11'(DIRECT_WINDOW - 1)) begin
                                measuring <= 1'b0;
                                timer <= '0;
                                direct_count <= window_count;
                                ring_direct_done <= 1'b1;
                            end
                        end else if (timer == 11'(RING_WINDOW - 1)) begin
                            measuring <= 1'b0;
                            timer <= '0;
                            // A ring that had to move locks near the edge of its range, where the
                            // closing's first pulses lift vctrl far enough to slip it, so it takes
                            // one more code the same way and is checked again.
                            if (magnitude(ring_error) <= 12'sd1 && ring_moves != 3'd0 && !ring_margin
                                    && (ring_faster ? trim_found != 5'd0 : trim_found != 5'd31)) begin
                                ring_margin <= 1'b1;
                                trim_found <= ring_faster ? trim_found - 5'd1 : trim_found + 5'd1;
                            end else if (magnitude(ring_error) <= 12'sd1) begin
                                state <= CLOSE;
                                div_hold <= 1'b1;
                            end else if (trim_override || ring_moves == 3'(RING_MOVES)
                                    || (ring_error < 0 && trim_found == 5'd0)
                                    || (ring_error > 0 && trim_found == 5'd31)) begin
                                state <= FAILED;
                                error_flag <= 1'b1;
                                div_hold <= 1'b1;
                            end else begin
                                // a slow ring counts low, so it moves to a lower, faster code
                                ring_moves <= ring_moves + 3'd1;
                                ring_faster <= ring_error < 0;
                                trim_found <= ring_error < 0 ? trim_found - 5'd1 : trim_found + 5'd1;
                            end
                        end
                    end

                    // pfd_en follows div_hold's release half a cycle later, see pfd_enable below
                    CLOSE: begin
                        if (timer == 11'(CLOSE_HOLD - 1)) begin
                            state <= SOFT_CLOSE;
                            div_hold <= 1'b0;
                            pfd_request <= 1'b1;
                            soft_done <= 1'b0;
                            timeout_timer <= '0;
                            lock_timer <= '0;
                            lock_start <= fb_count;
                            lock_window_clean <= 1'b0;
                        end
                    end

                    SOFT_CLOSE, ACQUIRE, LOCKED: begin
                        timeout_timer <= timeout_timer + 11'd1;
                        lock_timer <= lock_timer + 7'd1;
                        if (lock_window_end) begin
                            lock_start <= fb_count;
                            lock_window_clean <= soft_done && !code_changed;
                        end else if (code_changed) begin
                            lock_window_clean <= 1'b0;
                        end

                        if (state == SOFT_CLOSE && wide_low_run >= 7'(SOFT_LOW_CYCLES)) begin
                            state <= ACQUIRE;
                            soft_done <= 1'b1;
                        end else if (lock_event) begin
                            state <= LOCKED;
                            locked_flag <= 1'b1;
                        end else if (loss_event) begin
                            locked_flag <= 1'b0;
                            loss_flag <= 1'b1;
                            timeout_timer <= '0;
                            if (auto_recal) begin
                                state <= WAIT_OK;
                                div_hold <= 1'b1;
                                pfd_request <= 1'b0;
                                pump_chosen <= 1'b0;
                            end else begin
                                state <= ACQUIRE;
                            end
                        end else if (state != LOCKED && timeout_timer == 11'(TIMEOUT_CYCLES - 1)) begin
                            state <= FAILED;
                            error_flag <= 1'b1;
                            div_hold <= 1'b1;
                            pfd_request <= 1'b0;
                        end
                    end

                    FAILED: begin
                        div_hold <= 1'b1;
                        pfd_request <= 1'b0;
                    end

                    default: begin
                        state <= WAIT_OK;
                    end
                endcase
            end
        end
    end

    // wide runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wide_low_run <= '0;
            wide_high_run <= '0;
        end else if (!pfd_en) begin
            wide_low_run <= '0;
            wide_high_run <= '0;
        end else if (wide_ref) begin
            wide_low_run <= '0;
            wide_high_run <= wide_high_run == 5'd31 ? wide_high_run : wide_high_run + 5'd1;
        end else begin
            wide_low_run <= wide_low_run == 7'd127 ? wide_low_run : wide_low_run + 7'd1;
            wide_high_run <= '0;
        end
    end

    // timing exception: pfd_en is taken on the falling reference edge, half a period after
    // div_rst is released, so the detector's first edges come from a known phase.
    logic pfd_enable;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pfd_enable <= 1'b0;
        end else begin
            pfd_enable <= pfd_request;
        end
    end

    // codes in use
    logic searching_trim;
    logic searching_band;

    assign searching_trim = (state == TRIM_SEARCH);
    assign searching_band = (state == BAND_SEARCH);

    always_comb begin
        if (trim_override) begin
            trim_in_use = trim_register;
        end else if (searching_trim) begin
            trim_in_use = search_probe;
        end else begin
            trim_in_use = trim_found;
        end

        if (band_override) begin
            band_in_use = band_register;
        end else if (searching_band) begin
            band_in_use = search_probe;
        end else begin
            band_in_use = band_found;
        end

        // code 4 damps the loop (about 0.73) and lifts vctrl by about 0.5 V on a first pulse of
        // 5.4 ns, where code 1 rang for 70 to 100 cycles before wide stayed low
        if (state == SOFT_CLOSE) begin
            pump_in_use = SOFT_PUMP;
        end else if (pump_override || !pump_chosen) begin
            pump_in_use = pump_register;
        end else begin
            pump_in_use = pump_table(ratio, band_in_use);
        end

        sel_in_use = searching_band || (state == RING_CHECK && !ring_direct_done);
    end

    // any change of selector, band or trim spoils the count window it falls in

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            codes_last <= '0;
        end else begin
            codes_last <= {sel_in_use, band_in_use, trim_in_use};
        end
    end

    assign code_changed = codes_last != {sel_in_use, band_in_use, trim_in_use};

    // outputs
    assign en = (state != OFF);
    assign vco_en = (state != OFF && state != WAIT_OK && state != SETTLE && state != TRIM_SEARCH
        && state != FAILED);
    assign pfd_en = pfd_enable;
    assign pre = !(state == SOFT_CLOSE || state == ACQUIRE || state == LOCKED || state == CLOSE);
    assign sel = sel_in_use;
    assign div_rst = div_hold;
    assign m = ratio;
    assign band = band_in_use;
    assign trim = trim_in_use;
    assign pump = pump_in_use;
    assign locked = locked_flag;
    assign loss_of_lock = loss_flag;
    assign cal_error = error_flag;
    assign busy = !(state == OFF || state == LOCKED || state == FAILED);

    // register read, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CTRL: reg_rdata <= {5'd0, power_down, auto_recal, 1'b0};
                ADDR_RATIO: reg_rdata <= {6'd0, ratio};
                ADDR_BAND: reg_rdata <= {band_override, 2'd0, band_in_use};
                ADDR_TRIM: reg_rdata <= {trim_override, 2'd0, trim_in_use};
                ADDR_TRIM_OFFSET0: reg_rdata <= trim_offset[0];
                ADDR_TRIM_OFFSET1: reg_rdata <= trim_offset[1];
                ADDR_TRIM_OFFSET2: reg_rdata <= trim_offset[2];
                ADDR_PUMP: reg_rdata <= {pump_override, 3'd0, pump_in_use};
                ADDR_STATUS: reg_rdata <= {state, busy, error_flag, loss_flag, locked_flag};
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
