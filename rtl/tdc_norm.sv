// TDC normalisation

`timescale 1ps/1ps

module tdc_norm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        step,
    input  logic        restart,
    input  logic [5:0]  dt_r,
    input  logic [5:0]  dt_f,
    input  logic        rise_missing,
    input  logic        fall_missing,
    input  logic        search,
    input  logic        cold_start,
    input  logic        write,
    input  logic        load,
    input  logic [11:0] value,
    output logic [11:0] alpha_n,
    output logic        settled
);

    // alpha_n x (sum of eight T_D) equals 8 UI at the right alpha_n (Q.15)
    localparam logic [21:0] EIGHT_UI = 22'd262144;

    // Sum T_D = 2 |dT_R - dT_F| over eight cycles with both edges present
    logic [6:0] period_taps;
    logic       valid;
    logic [9:0] sum;
    logic [2:0] count;
    logic       window_done;
    logic [9:0] window_sum;

    assign period_taps = (dt_r > dt_f) ? {dt_r - dt_f, 1'b0} : {dt_f - dt_r, 1'b0};
    assign valid       = step && !restart && !rise_missing && !fall_missing;
    assign window_done = valid && count == 3'd7;
    assign window_sum  = sum + 10'(period_taps);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum   <= '0;
            count <= '0;
        end else if (restart || window_done) begin
            sum   <= '0;
            count <= '0;
        end else if (valid) begin
            sum   <= window_sum;
            count <= count + 3'd1;
        end
    end

    // Search alpha_n two bits an edge for the largest value whose product with the
    // window sum stays within 8 UI, so that a search ends within the next count of
    // the band search. Each window of the band search restarts it.
    logic        sar_armed;
    logic        sar_busy;
    logic [3:0]  sar_bit;
    logic [11:0] sar_value;
    logic [21:0] sar_product;
    logic [9:0]  sar_sum;
    logic [21:0] sar_trial;
    logic [21:0] sar_trial_low;
    logic [21:0] sar_product_high;
    logic        sar_keep;
    logic        sar_keep_low;
    logic        sar_start;

    assign sar_start = window_done && window_sum != '0 && (search || (sar_armed && !sar_busy));
    assign sar_trial        = sar_product + (22'(sar_sum) << sar_bit);
    assign sar_keep         = sar_trial <= EIGHT_UI;
    assign sar_product_high = sar_keep ? sar_trial : sar_product;
    assign sar_trial_low    = sar_product_high + (22'(sar_sum) << (sar_bit - 4'd1));
    assign sar_keep_low     = sar_trial_low <= EIGHT_UI;

    // Follow with sign-LMS on each later window, 4 LSB a step until the sign turns
    logic [21:0] error_product;
    logic        lms_window;
    logic        lms_fine;
    logic        last_high;
    logic        have_sign;
    logic        now_high;
    logic        now_low;
    logic [11:0] lms_step;
    logic        lms_on;

    assign error_product = 22'(alpha_n) * 22'(window_sum);
    assign lms_window    = window_done && lms_on && !sar_armed && !sar_busy;
    assign now_high      = error_product > EIGHT_UI;
    assign now_low       = error_product < EIGHT_UI;
    assign lms_step      = lms_fine ? 12'd1 : 12'd4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha_n     <= 12'd1180;
            settled     <= 1'b0;
            sar_armed   <= 1'b0;
            sar_busy    <= 1'b0;
            sar_bit     <= '0;
            sar_value   <= '0;
            sar_product <= '0;
            sar_sum     <= '0;
            lms_fine    <= 1'b0;
            lms_on      <= 1'b0;
            last_high   <= 1'b0;
            have_sign   <= 1'b0;
        end else if (write || load) begin
            alpha_n   <= value;
            settled   <= load || settled;
            sar_armed <= 1'b0;
            sar_busy  <= 1'b0;
            lms_fine  <= 1'b1;
            lms_on    <= load;
            have_sign <= 1'b0;
        end else if (cold_start) begin
            settled   <= 1'b0;
            sar_armed <= 1'b1;
            sar_busy  <= 1'b0;
            lms_fine  <= 1'b0;
            lms_on    <= 1'b0;
            have_sign <= 1'b0;
        end else if (sar_start) begin
            sar_busy    <= 1'b1;
            sar_bit     <= 4'd11;
            sar_value   <= '0;
            sar_product <= '0;
            sar_sum     <= window_sum;
        end else if (sar_busy) begin
            sar_product <= sar_keep_low ? sar_trial_low : sar_product_high;
            sar_value   <= sar_value | (sar_keep ? 12'd1 << sar_bit : 12'd0)
                                     | (sar_keep_low ? 12'd1 << (sar_bit - 4'd1) : 12'd0);
            if (sar_bit == 4'd1) begin
                sar_busy  <= 1'b0;
                sar_armed <= 1'b0;
                lms_on    <= 1'b1;
                alpha_n   <= sar_value | (sar_keep ? 12'd2 : 12'd0) | (sar_keep_low ? 12'd1 : 12'd0);
            end else
                sar_bit <= sar_bit - 4'd2;
        end else if (lms_window && (now_high || now_low)) begin
            if (now_high && alpha_n > lms_step)
                alpha_n <= alpha_n - lms_step;
            else if (now_low && alpha_n <= 12'd4095 - lms_step)
                alpha_n <= alpha_n + lms_step;
            if (have_sign && last_high != now_high) begin
                lms_fine <= 1'b1;
                settled  <= 1'b1;
            end
            have_sign <= 1'b1;
            last_high <= now_high;
        end
    end

endmodule
