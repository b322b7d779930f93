// Lock detector

`timescale 1ps/1ps

module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               step,
    input  logic signed [31:0] phi_e,
    input  logic [15:0]        r_v,
    input  logic [15:0]        r_v_next,
    input  logic [4:0]         fcw,
    input  logic [11:0]        alpha_n,
    input  logic [7:0]         lock_window,
    input  logic [7:0]         loss_window,
    input  logic               fine_saturated,
    input  logic               hop_now,
    input  logic               hop_made,
    input  logic               no_band_left,
    output logic               locked,
    output logic               locked_next,
    output logic               lost,
    output logic               lose
);

    // Windows in Q16.16 UI: steps x alpha_N (Q0.15) x 2
    logic [31:0] lock_limit;
    logic [31:0] loss_limit;
    logic [31:0] phi_size;
    logic        in_lock_window;
    logic        past_loss_window;

    assign lock_limit = {11'd0, 20'(lock_window) * 20'(alpha_n), 1'b0};
    assign loss_limit = {11'd0, 20'(loss_window) * 20'(alpha_n), 1'b0};
    assign phi_size   = phi_e[31] ? 32'(-phi_e) : 32'(phi_e);
    assign in_lock_window   = phi_size <= lock_limit;
    assign past_loss_window = phi_size > loss_limit;

    // Count a run of samples inside the lock window, and lock after 32 whose count
    // gained exactly 32 FCW
    logic [5:0]  run;
    logic [15:0] r_v_mark;
    logic [15:0] gained;
    logic        run_full;

    assign gained   = r_v_next - (run == '0 ? r_v : r_v_mark);
    assign run_full = step && in_lock_window && run == 6'd31;

    // Count samples beyond the loss window, and cycles of saturated FINE
    logic [2:0] beyond_count;
    logic [4:0] saturated_count;

    assign lose = locked && step
                  && ((past_loss_window && beyond_count == 3'd3)
                      || (fine_saturated && saturated_count == 5'd15 && (hop_made || no_band_left)));

    always_comb begin
        locked_next = locked;
        if (clear || lose)
            locked_next = 1'b0;
        else if (run_full && gained == 16'(fcw) * 16'd32)
            locked_next = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run             <= '0;
            r_v_mark        <= '0;
            beyond_count    <= '0;
            saturated_count <= '0;
            locked          <= 1'b0;
            lost            <= 1'b0;
        end else begin
            locked <= locked_next;
            if (clear) begin
                run             <= '0;
                beyond_count    <= '0;
                saturated_count <= '0;
            end else if (step) begin
                if (!in_lock_window || run_full)
                    run <= '0;
                else
                    run <= run + 6'd1;
                if (in_lock_window && run == '0)
                    r_v_mark <= r_v;

                beyond_count    <= (past_loss_window && locked) ? beyond_count + 3'd1 : '0;
                if (!fine_saturated || !locked || hop_now)
                    saturated_count <= '0;
                else if (saturated_count != 5'd15)
                    saturated_count <= saturated_count + 5'd1;
                else if (hop_made || no_band_left)
                    saturated_count <= '0;
            end
            if (lose)
                lost <= 1'b1;
            else if (locked_next && !locked)
                lost <= 1'b0;
        end
    end

endmodule
