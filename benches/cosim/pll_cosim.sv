// PLL controller cosimulation wrapper

`timescale 1ps/1ps

`ifndef TRACE_FILE
`define TRACE_FILE "loop_trace.txt"
`endif

// The pin vectors are cut into ports of at most 31 bits, because the stock vlnggen
// shim handles neither Verilator's wide ports nor bit 31 and up. Verilator lists
// ports narrowest type first, so d_cosim still sees din[78] down to din[0] and
// dout[134] down to dout[0] in this order.
module pll_cosim (
    input  logic [16:0] din_hi,
    input  logic [30:0] din_mid,
    input  logic [30:0] din_lo,
    output logic [10:0] dout_hi,
    output logic [30:0] dout_upper,
    output logic [30:0] dout_mid,
    output logic [30:0] dout_lower,
    output logic [30:0] dout_lo
);

    logic [78:0]  din;
    logic [134:0] dout;

    assign din                                                 = {din_hi, din_mid, din_lo};
    assign {dout_hi, dout_upper, dout_mid, dout_lower, dout_lo} = dout;

    // Split the pins
    logic        fref_l;
    logic        rst_n;
    logic        sleep;
    logic        reg_toggle;
    logic        reg_write;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [47:0] tdc_q;
    logic [4:0]  cnt_q;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    assign fref_l     = din[0];
    assign rst_n      = din[1];
    assign sleep      = din[2];
    assign reg_toggle = din[3];
    assign reg_write  = din[4];
    assign reg_addr   = din[9:5];
    assign reg_wdata  = din[25:10];
    assign tdc_q      = din[73:26];
    assign cnt_q      = din[78:74];
    assign dout       = {dco_en, band_pins, fine_pins};

    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] reg_rdata;
    /* verilator lint_on UNUSEDSIGNAL */

    pll_ctrl #(.FINE_BITS(7)) u_ctrl (
        .clk_ref    (fref_l),
        .rst_n      (rst_n),
        .sleep      (sleep),
        .reg_toggle (reg_toggle),
        .reg_write  (reg_write),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .tdc_q      (tdc_q),
        .cnt_q      (cnt_q),
        .dco_en     (dco_en),
        .band_pins  (band_pins),
        .fine_pins  (fine_pins)
    );

    // Write one trace line at every FREF_L rising edge, from the values the
    // controller holds just before the edge
    integer trace;
    integer cycle;

    initial begin
        trace = $fopen(`TRACE_FILE, "w");
        cycle = 0;
    end

    always @(posedge fref_l) begin
        if (trace != 0) begin
            $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                    cycle,
                    u_ctrl.trace_state,
                    u_ctrl.trace_gear,
                    u_ctrl.trace_phi_e,
                    u_ctrl.trace_dt_r,
                    u_ctrl.trace_dt_f,
                    u_ctrl.trace_edges_off,
                    u_ctrl.trace_r_v,
                    u_ctrl.trace_fine,
                    u_ctrl.trace_band,
                    u_ctrl.trace_integral,
                    u_ctrl.trace_enable,
                    u_ctrl.trace_replaced,
                    u_ctrl.trace_locked);
            $fflush(trace);
        end
        cycle <= cycle + 1;
    end

endmodule
