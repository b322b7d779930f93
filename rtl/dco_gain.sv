// DCO gain calibration

`timescale 1ps/1ps

module dco_gain #(
    parameter int FINE_BITS = 7
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic                      step,
    input  logic                      alpha_settled,
    input  logic [6:0]                band_chosen,
    input  logic signed [31:0]        phi,
    input  logic                      in_window,
    output logic [6:0]                band_next,
    output logic [FINE_BITS-1:0]      fine_next,
    output logic                      done,
    output logic                      fail,
    output logic [15:0]               g,
    output logic signed [31:0]        integral,
    output logic [15:0]               band_step
);

    // Stages
    localparam logic [1:0] WAIT    = 2'd0;
    localparam logic [1:0] COUNT_A = 2'd1;
    localparam logic [1:0] COUNT_B = 2'd2;
    localparam logic [1:0] COUNT_C = 2'd3;

    localparam logic [FINE_BITS-1:0] FINE_A = FINE_BITS'(1 << (FINE_BITS - 2));
    localparam logic [FINE_BITS-1:0] FINE_B = FINE_BITS'(3 << (FINE_BITS - 2));

    // G x (phase gained at B less at A, Q16.16 over 16 cycles) = 2^(FINE_BITS + 25)
    localparam logic [39:0] G_TARGET = 40'd1 << (FINE_BITS + 25);

    localparam logic [5:0] WAIT_LIMIT = 6'd63;

    logic                 active;
    logic [6:0]           chosen;
    logic [1:0]           stage;
    logic [5:0]           cycle;
    logic [6:0]           band;
    logic [FINE_BITS-1:0] fine;
    logic                 failed;
    logic signed [31:0]   delta_a;

    logic                 active_next;
    logic [1:0]           stage_next;
    logic [5:0]           cycle_next;

    // Count each code for sixteen cycles. The phase change is negative for a DCO
    // faster than 16 FCW.
    logic               count_start;
    logic               count_end;
    logic signed [31:0] delta;
    logic signed [31:0] gain_span;
    logic signed [33:0] step_span;

    assign count_start = active && step && ((stage == WAIT && stage_next == COUNT_A)
                                            || (count_end && active_next));

    phase_count #(.CYCLES(16)) u_count (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (count_start),
        .step      (step),
        .phi       (phi),
        .in_window (in_window),
        .done      (count_end),
        .delta     (delta)
    );

    assign gain_span = delta_a - delta;
    assign step_span = (chosen == 7'd127) ? 34'(delta) - 34'(delta_a) : 34'(delta_a) - 34'(delta);

    always_comb begin
        active_next = active;
        stage_next  = stage;
        cycle_next  = cycle;
        band_next   = band;
        fine_next   = fine;
        fail        = failed;
        done        = 1'b0;

        if (start) begin
            active_next = 1'b1;
            stage_next  = WAIT;
            cycle_next  = '0;
            band_next   = band_chosen;
            fine_next   = FINE_A;
            fail        = 1'b0;
        end else if (active && step && stage == WAIT) begin
            // Wait for alpha_N, which sets the fraction of every phase below
            cycle_next = cycle + 6'd1;
            if (alpha_settled || cycle == WAIT_LIMIT)
                stage_next = COUNT_A;
        end else if (active && count_end) begin
            case (stage)
                COUNT_A: begin
                    stage_next = COUNT_B;
                    fine_next  = FINE_B;
                end
                COUNT_B: begin
                    if (gain_span <= 0) begin
                        active_next = 1'b0;
                        fail        = 1'b1;
                        done        = 1'b1;
                    end else begin
                        stage_next = COUNT_C;
                        fine_next  = FINE_A;
                        band_next  = (chosen == 7'd127) ? chosen - 7'd1 : chosen + 7'd1;
                    end
                end
                default: begin
                    active_next = 1'b0;
                    fail        = step_span <= 0;
                    done        = 1'b1;
                    band_next   = chosen;
                end
            endcase
        end
    end

    // Search G one bit an edge for the largest value whose product with the gain
    // span stays within the target, while the third count runs
    logic        sar_busy;
    logic [3:0]  sar_bit;
    logic [39:0] sar_product;
    logic [31:0] sar_span;
    logic [39:0] sar_trial;

    assign sar_trial = sar_product + (40'(sar_span) << sar_bit);

    // Round the band step to Q0.16 UI per cycle and saturate it
    logic signed [33:0] step_rounded;

    assign step_rounded = (step_span + 34'sd8) >>> 4;

    always_comb begin
        if (step_rounded > 34'sd65535)
            band_step = 16'hffff;
        else if (step_rounded < 34'sd0)
            band_step = '0;
        else
            band_step = step_rounded[15:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active      <= 1'b0;
            chosen      <= 7'd64;
            stage       <= WAIT;
            cycle       <= '0;
            band        <= 7'd64;
            fine        <= FINE_A;
            failed      <= 1'b0;
            delta_a     <= '0;
            g           <= 16'(125 << FINE_BITS);
            integral    <= '0;
            sar_busy    <= 1'b0;
            sar_bit     <= '0;
            sar_product <= '0;
            sar_span    <= '0;
        end else begin
            active <= active_next;
            stage  <= stage_next;
            if (start)
                chosen <= band_chosen;
            cycle  <= cycle_next;
            band   <= band_next;
            fine   <= fine_next;
            failed <= fail;

            if (active && count_end) begin
                case (stage)
                    COUNT_A: delta_a <= delta;
                    COUNT_B: begin
                        sar_busy    <= gain_span > 0;
                        sar_bit     <= 4'd15;
                        sar_product <= '0;
                        sar_span    <= gain_span;
                        g           <= '0;
                        integral    <= 32'((34'(delta_a) * 3 - 34'(delta) + 34'sd16) >>> 5);
                    end
                    default: ;
                endcase
            end

            if (sar_busy) begin
                if (sar_trial <= G_TARGET) begin
                    sar_product <= sar_trial;
                    g           <= g | (16'd1 << sar_bit);
                end
                if (sar_bit == 4'd0)
                    sar_busy <= 1'b0;
                else
                    sar_bit <= sar_bit - 4'd1;
            end
        end
    end

endmodule
