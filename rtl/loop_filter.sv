// Loop filter and gear sequencer

`timescale 1ps/1ps

module loop_filter #(
    parameter int FINE_BITS = 7
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               step,
    input  logic               rezero,
    input  logic signed [31:0] phi_e,
    input  logic [7:0]         gear_acq_len,
    input  logic [7:0]         gear_mid_len,
    input  logic [7:0]         alpha_acq,
    input  logic [7:0]         alpha_mid,
    input  logic [7:0]         alpha_trk,
    input  logic [11:0]        rho_acq,
    input  logic [11:0]        rho_mid,
    input  logic [11:0]        rho_trk,
    input  logic [15:0]        g,
    input  logic               write_i_lo,
    input  logic               write_i_hi,
    input  logic [15:0]        wdata,
    input  logic               load,
    input  logic signed [31:0] load_value,
    input  logic signed [31:0] adjust,

    output logic [1:0]         gear,
    output logic [1:0]         gear_now,
    output logic signed [31:0] integral,
    output logic signed [31:0] integral_next,
    output logic signed [41:0] y,
    output logic signed [24:0] control,
    output logic [FINE_BITS-1:0] fine_target,
    output logic               fine_low,
    output logic               fine_high,
    output logic               integral_low,
    output logic               integral_high,
    output logic [15:0]        y_readback
);

    localparam int FINE_MAX = (1 << FINE_BITS) - 1;

    localparam logic [1:0] GEAR_ACQ = 2'd0;
    localparam logic [1:0] GEAR_MID = 2'd1;
    localparam logic [1:0] GEAR_TRK = 2'd2;

    // Integral reset gives the middle fine word at the reset G of 2^FINE_BITS x 125 / 64
    // LSB per UI (FINE 64 at 250 LSB per UI for 7 bits).
    localparam logic signed [31:0] INTEGRAL_RESET = 32'sd16777;

    logic [8:0] gear_cycle;

    // Pick the gear for this step
    logic [8:0] cycle_now;
    logic [8:0] mid_end;
    logic [1:0] gear_old;

    assign cycle_now = rezero ? 9'd0 : gear_cycle;
    assign mid_end   = 9'(gear_acq_len) + 9'(gear_mid_len);

    always_comb begin
        if (cycle_now < 9'(gear_acq_len))
            gear_now = GEAR_ACQ;
        else if (cycle_now < mid_end)
            gear_now = GEAR_MID;
        else
            gear_now = GEAR_TRK;
        gear_old = rezero ? gear_now : gear;
    end

    // Select the gear coefficients in a block of their own, because Icarus re-evaluates a
    // continuous assignment through a function only when the function's arguments change.
    logic [7:0]  alpha_sel;
    logic [7:0]  alpha_sel_old;
    logic [11:0] rho_sel;

    always_comb begin
        case (gear_now)
            GEAR_ACQ: begin alpha_sel = alpha_acq; rho_sel = rho_acq; end
            GEAR_MID: begin alpha_sel = alpha_mid; rho_sel = rho_mid; end
            default:  begin alpha_sel = alpha_trk; rho_sel = rho_trk; end
        endcase

        case (gear_old)
            GEAR_ACQ: alpha_sel_old = alpha_acq;
            GEAR_MID: alpha_sel_old = alpha_mid;
            default:  alpha_sel_old = alpha_trk;
        endcase
    end

    // Limit the error to +-128 UI and gate it off between steps
    logic signed [23:0] phi_in;

    always_comb begin
        if (!step)
            phi_in = '0;
        else if (phi_e > 32'sd8388607)
            phi_in = 24'sd8388607;
        else if (phi_e < -32'sd8388608)
            phi_in = -24'sd8388608;
        else
            phi_in = phi_e[23:0];
    end

    // Integrate, and rescale at a gear shift
    logic signed [12:0] rho_now;
    logic signed [8:0]  alpha_now;
    logic signed [8:0]  alpha_drop;
    logic signed [36:0] integral_gain;
    logic signed [32:0] alpha_gain;
    logic signed [24:0] integral_add;
    logic signed [24:0] rescale_add;
    logic signed [33:0] integral_sum;

    assign rho_now       = $signed({1'b0, rho_sel});
    assign alpha_now     = $signed({1'b0, alpha_sel});
    assign alpha_drop    = $signed({1'b0, alpha_sel_old}) - alpha_now;
    assign integral_gain = 37'(rho_now) * 37'(phi_in);
    assign alpha_gain    = 33'(alpha_drop) * 33'(phi_in);
    assign integral_add  = 25'((integral_gain + 37'sd2048) >>> 12);
    assign rescale_add   = 25'((alpha_gain + 33'sd128) >>> 8);
    assign integral_sum  = 34'(integral) + 34'(integral_add) + 34'(rescale_add) + 34'(adjust);

    logic signed [31:0] integral_step;

    always_comb begin
        if (integral_sum > 34'sd2147483647)
            integral_step = 32'sh7fffffff;
        else if (integral_sum < -34'sd2147483648)
            integral_step = 32'sh80000000;
        else
            integral_step = integral_sum[31:0];
    end

    // Let a load or a register write take the integral over
    always_comb begin
        integral_next = integral_step;
        if (load)       integral_next        = load_value;
        if (write_i_lo) integral_next[15:0]  = wdata;
        if (write_i_hi) integral_next[31:16] = wdata;
    end

    // Scale by G into fine LSBs (y is Q.22)
    logic signed [32:0] proportional;
    logic signed [40:0] control_sum;
    logic signed [32:0] control_full;
    logic signed [19:0] y_rounded;
    logic signed [25:0] y_q6;

    assign proportional = 33'(alpha_now) * 33'(phi_in);
    assign control_sum  = 41'(proportional) + (41'(integral_step) <<< 8) + 41'sd128;
    assign control_full = 33'(control_sum >>> 8);

    // Limit the control to +-256 UI before the multiply, which is beyond the fine
    // range for any G above FINE_MAX / 256 LSB per UI (0.5 for 7 bits).
    always_comb begin
        if (control_full > 33'sd16777215)
            control = 25'sd16777215;
        else if (control_full < -33'sd16777216)
            control = -25'sd16777216;
        else
            control = control_full[24:0];
    end

    assign y         = $signed({1'b0, g}) * 42'(control);
    assign y_rounded = 20'((y + 42'sd2097152) >>> 22);
    assign y_q6      = 26'(y >>> 16);

    always_comb begin
        if (y_rounded < 20'sd0)
            fine_target = '0;
        else if (y_rounded > 20'(FINE_MAX))
            fine_target = FINE_BITS'(FINE_MAX);
        else
            fine_target = y_rounded[FINE_BITS-1:0];
        fine_low  = y_rounded <= 20'sd0;
        fine_high = y_rounded >= 20'(FINE_MAX);

        if (y_q6 > 26'sd32767)
            y_readback = 16'h7fff;
        else if (y_q6 < -26'sd32768)
            y_readback = 16'h8000;
        else
            y_readback = y_q6[15:0];
    end

    // Scale the integral alone, which decides a band hop
    logic signed [24:0] integral_limited;
    logic signed [41:0] y_integral;
    logic signed [19:0] integral_rounded;

    always_comb begin
        if (integral > 32'sd16777215)
            integral_limited = 25'sd16777215;
        else if (integral < -32'sd16777216)
            integral_limited = -25'sd16777216;
        else
            integral_limited = integral[24:0];
    end

    assign y_integral       = $signed({1'b0, g}) * 42'(integral_limited);
    assign integral_rounded = 20'((y_integral + 42'sd2097152) >>> 22);
    assign integral_low     = integral_rounded <= 20'sd0;
    assign integral_high    = integral_rounded >= 20'(FINE_MAX);

    // Store the integral and the gear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral   <= INTEGRAL_RESET;
            gear       <= GEAR_ACQ;
            gear_cycle <= '0;
        end else begin
            integral <= integral_next;
            if (step) begin
                gear <= gear_now;
                if (cycle_now != 9'h1ff)
                    gear_cycle <= cycle_now + 9'd1;
            end
        end
    end

endmodule
