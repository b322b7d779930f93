// PLL controller

`timescale 1ps/1ps

module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [47:0] tdc_q,
    input  logic [4:0]  cnt_q,
    output logic        dco_en,
    output logic [6:0]  band_pins,
    output logic [62:0] fine_pins
);

    logic        loop_enable;
    logic        fine_override;
    logic [4:0]  fcw;
    logic [5:0]  fine_ovr;
    logic [15:0] g;
    logic [11:0] alpha_n;
    logic [15:0] phase_offset;
    logic [5:0]  skew;
    logic [7:0]  gear_acq_len;
    logic [7:0]  gear_mid_len;
    logic [7:0]  alpha_acq;
    logic [7:0]  alpha_mid;
    logic [7:0]  alpha_trk;
    logic [11:0] rho_acq;
    logic [11:0] rho_mid;
    logic [11:0] rho_trk;
    logic        write_band;
    logic        write_i_lo;
    logic        write_i_hi;
    logic        write_g;

    logic        rezero;
    logic        loop_step;
    logic        running;
    logic        closed_loop;
    logic        filter_step;

    logic signed [31:0] phi_e;
    logic signed [31:0] phi_last;
    logic [5:0]         dt_r;
    logic [5:0]         dt_f;
    logic               rise_missing;
    logic               fall_missing;
    logic [1:0]         edges_off;
    logic [1:0]         gear;
    logic signed [31:0] integral;
    logic [5:0]         fine_target;
    logic [15:0]        y_readback;

    logic [6:0]  band_word;
    logic [6:0]  band_next;
    logic [5:0]  fine_word;
    logic [5:0]  fine_next;
    logic        preset_pending;
    logic [15:0] phi_readback;
    logic [15:0] dt_readback;

    // Only the cosimulation trace and the testbenches read these, by hierarchical name.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0]        r_v_next;
    logic [1:0]         gear_now;
    logic signed [31:0] integral_next;
    logic signed [41:0] y;
    /* verilator lint_on UNUSEDSIGNAL */

    // Capture TDC_Q and CNT_Q on the falling edge, because both change within about
    // 1 ns after the rising edge and hold until the next one.
    logic [47:0] tdc_sample;
    logic [4:0]  cnt_sample;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            tdc_sample <= '0;
            cnt_sample <= '0;
        end else begin
            tdc_sample <= tdc_q;
            cnt_sample <= cnt_q;
        end
    end

    regs u_regs (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .we            (reg_we),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .loop_enable   (loop_enable),
        .fine_override (fine_override),
        .fcw           (fcw),
        .fine_ovr      (fine_ovr),
        .g             (g),
        .alpha_n       (alpha_n),
        .phase_offset  (phase_offset),
        .skew          (skew),
        .gear_acq_len  (gear_acq_len),
        .gear_mid_len  (gear_mid_len),
        .alpha_acq     (alpha_acq),
        .alpha_mid     (alpha_mid),
        .alpha_trk     (alpha_trk),
        .rho_acq       (rho_acq),
        .rho_mid       (rho_mid),
        .rho_trk       (rho_trk),
        .write_band    (write_band),
        .write_i_lo    (write_i_lo),
        .write_i_hi    (write_i_hi),
        .write_g       (write_g),
        .band_word     (band_word),
        .fine_word     (fine_word),
        .integral      (integral),
        .running       (running),
        .gear          (gear),
        .dco_en        (dco_en),
        .rise_missing  (rise_missing),
        .fall_missing  (fall_missing),
        .phi_readback  (phi_readback),
        .dt_readback   (dt_readback),
        .y_readback    (y_readback)
    );

    standby u_standby (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .sleep     (sleep),
        .dco_en    (dco_en),
        .rezero    (rezero),
        .loop_step (loop_step),
        .running   (running)
    );

    phase_det u_phase (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .loop_step    (loop_step),
        .rezero       (rezero),
        .tdc_q        (tdc_sample),
        .cnt_q        (cnt_sample),
        .alpha_n      (alpha_n),
        .skew         (skew),
        .fcw          (fcw),
        .phase_offset (phase_offset),
        .phi_e        (phi_e),
        .phi_last     (phi_last),
        .dt_r         (dt_r),
        .dt_f         (dt_f),
        .rise_missing (rise_missing),
        .fall_missing (fall_missing),
        .edges_off    (edges_off),
        .r_v_next     (r_v_next)
    );

    assign closed_loop = loop_enable && !fine_override;
    assign filter_step = loop_step && closed_loop;

    loop_filter u_filter (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .step          (filter_step),
        .rezero        (rezero),
        .phi_e         (phi_e),
        .gear_acq_len  (gear_acq_len),
        .gear_mid_len  (gear_mid_len),
        .alpha_acq     (alpha_acq),
        .alpha_mid     (alpha_mid),
        .alpha_trk     (alpha_trk),
        .rho_acq       (rho_acq),
        .rho_mid       (rho_mid),
        .rho_trk       (rho_trk),
        .g             (g),
        .write_i_lo    (write_i_lo),
        .write_i_hi    (write_i_hi),
        .wdata         (reg_wdata),
        .gear          (gear),
        .gear_now      (gear_now),
        .integral      (integral),
        .integral_next (integral_next),
        .y             (y),
        .fine_target   (fine_target),
        .y_readback    (y_readback)
    );

    // Select the codes
    always_comb begin
        band_next = write_band ? reg_wdata[6:0] : band_word;

        if (!closed_loop)
            fine_next = fine_ovr;
        else if (filter_step || preset_pending)
            fine_next = fine_target;
        else
            fine_next = fine_word;
    end

    // A new integral or G written while the loop is idle reloads FINE from G * I
    // one edge later, so the DCO wakes at the preset frequency.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            preset_pending <= 1'b0;
        else
            preset_pending <= write_i_lo || write_i_hi || write_g;
    end

    // Register the codes, and the pins straight from their own flops to keep
    // decoder glitches off the capacitor switches
    logic [62:0] fine_thermometer;

    always_comb begin
        for (int i = 0; i < 63; i++)
            fine_thermometer[i] = (i < 63 - int'(fine_next));
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_word <= 7'd64;
            fine_word <= 6'd32;
            band_pins <= ~7'd64;
            fine_pins <= {32'd0, {31{1'b1}}};
        end else begin
            band_word <= band_next;
            fine_word <= fine_next;
            band_pins <= ~band_next;
            fine_pins <= fine_thermometer;
        end
    end

    // Format the read-back of the last sample
    logic signed [31:0] phi_q12;

    assign phi_q12 = phi_last >>> 4;

    always_comb begin
        if (phi_q12 > 32'sd32767)
            phi_readback = 16'h7fff;
        else if (phi_q12 < -32'sd32768)
            phi_readback = 16'h8000;
        else
            phi_readback = phi_q12[15:0];
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            dt_readback <= '0;
        else
            dt_readback <= {edges_off, dt_f, fall_missing, rise_missing, dt_r};
    end

endmodule
