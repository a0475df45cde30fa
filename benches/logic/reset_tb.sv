`timescale 1ns / 1ps

module reset_tb;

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

    logic [51:0] outputs;

    assign outputs = {reg_rdata, en, vco_en, pfd_en, pre, sel, div_rst, m, band, trim, pump,
                      locked, loss_of_lock, cal_error, busy};

    function automatic int unknown_bits(input logic [51:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 52; i++) begin
            if ($isunknown(value[i])) count++;
        end
        return count;
    endfunction

    always #13.333 clk = !clk;

    // fb and wide are left unknown, as an unpowered detector and divider would leave them
    initial begin
        int in_reset;
        int after_release;
        clk = 1'b0;
        rst_n = 1'b0;
        fb = 1'bx;
        wide = 1'bx;
        ok = 1'b0;
        reg_write = 1'b0;
        reg_addr = 4'd8;
        reg_wdata = 8'd0;
        repeat (8) @(posedge clk);
        #1;
        in_reset = unknown_bits(outputs);
        @(negedge clk);
        rst_n = 1'b1;
        fb = 1'b0;
        wide = 1'b0;
        repeat (8) @(posedge clk);
        #1;
        after_release = unknown_bits(outputs);
        $display("outputs in reset: %b", outputs);
        $display("unknown_in_reset = %0d", in_reset);
        $display("unknown_after_release = %0d", after_release);
        $display("unknown_after_reset = %0d", in_reset + after_release);
        $finish;
    end

endmodule
