// Phase detector

`timescale 1ps/1ps

module phase_det (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               step,
    input  logic               rezero,
    input  logic [47:0]        tdc_q,
    input  logic [4:0]         cnt_q,
    input  logic [11:0]        alpha_n,
    input  logic [7:0]         skew,
    input  logic [5:0]         flip,
    input  logic [4:0]         fcw,
    input  logic [15:0]        phase_offset,

    output logic signed [31:0] phi_e,
    output logic signed [31:0] phi_measured,
    output logic signed [31:0] phi_last,
    output logic               in_window,
    output logic               replace,
    output logic [5:0]         dt_r,
    output logic [5:0]         dt_f,
    output logic               rise_missing,
    output logic               fall_missing,
    output logic [1:0]         edges_off,
    output logic [15:0]        r_v,
    output logic [15:0]        r_v_next
);

    // Phases are Q.16 in DCO periods (UI) and alpha_n is UI per tap in Q.15. The
    // edge rule works in Q.18, where a tap count in Q.3 times alpha_n is exact.
    localparam logic [22:0] HALF_UI_Q18 = 23'd131072;
    localparam logic [31:0] REZERO_UI   = 32'd39322;

    logic [31:0]        r_r;
    logic [31:0]        r_r_next;
    logic [4:0]         cnt_prev;
    logic [1:0]         off_prev;
    logic signed [31:0] phi_prev;

    // Decode the TDC word
    tdc_decode u_decode (
        .q            (tdc_q),
        .dt_r         (dt_r),
        .dt_f         (dt_f),
        .rise_missing (rise_missing),
        .fall_missing (fall_missing)
    );

    // Place the last rising edge, from the falling edge when the rise is missing
    logic [22:0] rise_q18;
    logic [22:0] skew_q18;
    logic [22:0] window_q18;
    logic [22:0] retime_q18;
    logic [31:0] r;

    always_comb begin
        if (!rise_missing)
            rise_q18 = 23'(alpha_n) * 23'({dt_r, 3'b000});
        else if (!fall_missing)
            rise_q18 = 23'(alpha_n) * 23'({dt_f, 3'b000}) + HALF_UI_Q18;
        else
            rise_q18 = '0;
    end

    assign r = {11'd0, rise_q18[22:2]};

    // Take off one or two rising edges between FREF and CKR, by where the retimer
    // samples, and flag a sample that lies within the count flip
    logic [22:0] distance_q18;

    assign skew_q18     = 23'(alpha_n) * 23'({skew, 1'b0});
    assign window_q18   = 23'(alpha_n) * (23'd8 + 23'(flip));
    assign retime_q18   = rise_q18 + skew_q18;
    assign edges_off    = (retime_q18 > HALF_UI_Q18) ? 2'd2 : 2'd1;
    assign distance_q18 = (retime_q18 > HALF_UI_Q18) ? retime_q18 - HALF_UI_Q18 : HALF_UI_Q18 - retime_q18;
    assign in_window    = distance_q18 <= window_q18;

    // Unwrap the count and form phi_E
    logic [4:0] count_delta;

    assign count_delta = cnt_q - cnt_prev;

    always_comb begin
        if (rezero) begin
            r_v_next = 16'(cnt_q) - 16'(edges_off);
            r_r_next = {r_v_next, 16'd0} + REZERO_UI + {{16{phase_offset[15]}}, phase_offset};
        end else begin
            r_v_next = r_v + 16'(count_delta) - 16'(edges_off) + 16'(off_prev);
            r_r_next = r_r + {11'd0, fcw, 16'd0};
        end
        phi_measured = r_r_next - {r_v_next, 16'd0} - r;
    end

    // Replace a sample inside the flip by the last error plus its last change. The
    // count keeps its own state, so the next sample undoes a wrong edge count.
    assign replace = in_window && !rezero;
    assign phi_e   = replace ? 32'(2 * phi_last - phi_prev) : phi_measured;

    // Store the accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_r      <= '0;
            r_v      <= '0;
            cnt_prev <= '0;
            off_prev <= 2'd1;
            phi_last <= '0;
            phi_prev <= '0;
        end else if (step) begin
            r_r      <= r_r_next;
            r_v      <= r_v_next;
            cnt_prev <= cnt_q;
            off_prev <= edges_off;
            phi_last <= phi_e;
            phi_prev <= rezero ? phi_e : phi_last;
        end
    end

endmodule
