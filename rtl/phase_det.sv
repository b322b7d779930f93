// Phase detector

`timescale 1ps/1ps

module phase_det (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               loop_step,
    input  logic               rezero,
    input  logic [47:0]        tdc_q,
    input  logic [4:0]         cnt_q,
    input  logic [11:0]        alpha_n,
    input  logic [5:0]         skew,
    input  logic [4:0]         fcw,
    input  logic [15:0]        phase_offset,

    output logic signed [31:0] phi_e,
    output logic signed [31:0] phi_last,
    output logic [5:0]         dt_r,
    output logic [5:0]         dt_f,
    output logic               rise_missing,
    output logic               fall_missing,
    output logic [1:0]         edges_off,
    output logic [15:0]        r_v_next
);

    // Phases are Q.16 in DCO periods (UI), and alpha_n is UI per tap in Q.15.
    localparam logic [31:0] HALF_UI   = 32'd32768;
    localparam logic [31:0] REZERO_UI = 32'd39322;

    logic [31:0] r_r;
    logic [31:0] r_r_next;
    logic [15:0] r_v;
    logic [4:0]  cnt_prev;
    logic [1:0]  off_prev;

    // Decode the TDC word
    tdc_decode u_decode (
        .q            (tdc_q),
        .dt_r         (dt_r),
        .dt_f         (dt_f),
        .rise_missing (rise_missing),
        .fall_missing (fall_missing)
    );

    // Place the last rising edge
    logic [17:0] rise_taps;
    logic [17:0] fall_taps;
    logic [17:0] skew_taps;
    logic [31:0] r;

    assign rise_taps = 18'(alpha_n) * 18'(dt_r);
    assign fall_taps = 18'(alpha_n) * 18'(dt_f);
    assign skew_taps = 18'(alpha_n) * 18'(skew);

    always_comb begin
        if (!rise_missing)
            r = {13'd0, rise_taps, 1'b0};
        else if (!fall_missing)
            r = {13'd0, fall_taps, 1'b0} + HALF_UI;
        else
            r = '0;
    end

    // Take off the rising edges between FREF and CKR. There are two when the falling
    // edge half a period after the last rise comes before FREF_R.
    logic [31:0] retime_phase;
    logic [4:0]  count_delta;

    assign retime_phase = r + {13'd0, skew_taps, 1'b0};
    assign edges_off    = (retime_phase > HALF_UI) ? 2'd2 : 2'd1;
    assign count_delta  = cnt_q - cnt_prev;

    // Unwrap the count and form phi_E
    always_comb begin
        if (rezero) begin
            r_v_next = 16'(cnt_q) - 16'(edges_off);
            r_r_next = {r_v_next, 16'd0} + REZERO_UI + {{16{phase_offset[15]}}, phase_offset};
        end else begin
            r_v_next = r_v + 16'(count_delta) - 16'(edges_off) + 16'(off_prev);
            r_r_next = r_r + {11'd0, fcw, 16'd0};
        end
        phi_e = r_r_next - {r_v_next, 16'd0} - r;
    end

    // Store the accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_r      <= '0;
            r_v      <= '0;
            cnt_prev <= '0;
            off_prev <= 2'd1;
            phi_last <= '0;
        end else if (loop_step) begin
            r_r      <= r_r_next;
            r_v      <= r_v_next;
            cnt_prev <= cnt_q;
            off_prev <= edges_off;
            phi_last <= phi_e;
        end
    end

endmodule
