`timescale 1ns / 1ps

// d_cosim maps vector bit 0 of the instance to the port's msb, so the first node of each
// vector in the deck is the leftmost field below. reg_rdata stays out of the output vector
// because the ngspice shim shifts an int and handles at most 32 bits a port.
module pll_ctrl_cosim (
    input  logic [17:0] digital_in,
    output logic [25:0] digital_out
);

    logic clk;
    logic rst_n;
    logic fb;
    logic ok;
    logic wide;
    logic reg_write;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] reg_rdata;
    /* verilator lint_on UNUSEDSIGNAL */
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

    assign {clk, rst_n, fb, ok, wide, reg_write, reg_addr, reg_wdata} = digital_in;

    assign digital_out = {en, vco_en, pfd_en, pre, sel, div_rst, m, band, trim, pump,
        locked, loss_of_lock, cal_error, busy};

    pll_ctrl control (
        .clk(clk),
        .rst_n(rst_n),
        .fb(fb),
        .ok(ok),
        .wide(wide),
        .reg_write(reg_write),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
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
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .cal_error(cal_error),
        .busy(busy)
    );

endmodule
