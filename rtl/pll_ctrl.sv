// PLL controller

`timescale 1ps/1ps

module pll_ctrl #(
    parameter int FINE_BITS = 6
) (
    input  logic                      clk_ref,
    input  logic                      rst_n,
    input  logic                      sleep,
    input  logic                      reg_toggle,
    input  logic                      reg_write,
    input  logic [4:0]                reg_addr,
    input  logic [15:0]               reg_wdata,
    output logic [15:0]               reg_rdata,
    input  logic [47:0]               tdc_q,
    input  logic [4:0]                cnt_q,
    output logic                      dco_en,
    output logic [6:0]                band_pins,
    output logic [2**FINE_BITS-2:0]   fine_pins
);

    localparam int FINE_UNITS = 2**FINE_BITS - 1;

    // Sequencer states
    localparam logic [3:0] PARKED = 4'd0;
    localparam logic [3:0] START  = 4'd1;
    localparam logic [3:0] REZERO = 4'd2;
    localparam logic [3:0] TRACK  = 4'd7;

    // Settings not used until calibration is built
    /* verilator lint_off UNUSEDSIGNAL */
    logic                 cal_clear;
    logic                 fcw_changed;
    logic                 cal_bypass;
    logic [7:0]           lock_window;
    logic [7:0]           loss_window;
    logic [2:0]           cal_word;
    logic [2:0]           cal_field;
    logic signed [31:0]   phi_measured;
    logic                 fine_low;
    logic                 fine_high;
    logic                 integral_low;
    logic                 integral_high;
    /* verilator lint_on UNUSEDSIGNAL */

    // Settings
    logic                 loop_enable;
    logic                 fine_override;
    logic [4:0]           fcw;
    logic                 fcw_refused;
    logic [FINE_BITS-1:0] fine_set;
    logic [15:0]          phase_offset;
    logic [7:0]           skew;
    logic [5:0]           flip;
    logic [7:0]           gear_acq_len;
    logic [7:0]           gear_mid_len;
    logic [7:0]           alpha_acq;
    logic [7:0]           alpha_mid;
    logic [7:0]           alpha_trk;
    logic [11:0]          rho_acq;
    logic [11:0]          rho_mid;
    logic [11:0]          rho_trk;
    logic                 write_band;
    logic                 write_i_lo;
    logic                 write_i_hi;
    logic                 write_g;
    logic                 write_alpha_n;
    logic                 write_band_step;
    logic [15:0]          write_data;

    // Codes
    logic [6:0]           band_word;
    logic [6:0]           band_next;
    logic [FINE_BITS-1:0] fine_word;
    logic [FINE_BITS-1:0] fine_next;
    logic [15:0]          g;
    logic [11:0]          alpha_n;
    logic [15:0]          band_step;

    // Loop
    logic [3:0]           state;
    logic [3:0]           state_next;
    logic                 asleep;
    logic                 pd_step;
    logic                 pd_rezero;
    logic                 filter_step;
    logic                 filter_start;
    logic                 preset_pending;
    logic signed [31:0]   phi_e;
    logic signed [31:0]   phi_last;
    logic                 in_window;
    logic                 replace;
    logic [5:0]           dt_r;
    logic [5:0]           dt_f;
    logic                 rise_missing;
    logic                 fall_missing;
    logic [1:0]           edges_off;
    logic [15:0]          r_v;
    logic [15:0]          r_v_next;
    logic [1:0]           gear;
    logic [1:0]           gear_now;
    logic signed [31:0]   integral;
    logic signed [31:0]   integral_next;
    logic signed [41:0]   y;
    logic [FINE_BITS-1:0] fine_target;
    logic [15:0]          y_readback;
    logic                 locked;
    logic                 locked_next;
    logic                 lost;
    logic                 cal_fail;
    logic [15:0]          replaced;
    logic [15:0]          status;
    logic [15:0]          phi_readback;
    logic [15:0]          dt_readback;
    logic [15:0]          cal_data;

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

    regs #(.FINE_BITS(FINE_BITS)) u_regs (
        .clk             (clk_ref),
        .rst_n           (rst_n),
        .toggle          (reg_toggle),
        .write           (reg_write),
        .addr            (reg_addr),
        .wdata           (reg_wdata),
        .rdata           (reg_rdata),
        .loop_enable     (loop_enable),
        .fine_override   (fine_override),
        .cal_bypass      (cal_bypass),
        .cal_clear       (cal_clear),
        .fcw             (fcw),
        .fcw_changed     (fcw_changed),
        .fcw_refused     (fcw_refused),
        .fine_set        (fine_set),
        .phase_offset    (phase_offset),
        .skew            (skew),
        .flip            (flip),
        .gear_acq_len    (gear_acq_len),
        .gear_mid_len    (gear_mid_len),
        .alpha_acq       (alpha_acq),
        .alpha_mid       (alpha_mid),
        .alpha_trk       (alpha_trk),
        .rho_acq         (rho_acq),
        .rho_mid         (rho_mid),
        .rho_trk         (rho_trk),
        .lock_window     (lock_window),
        .loss_window     (loss_window),
        .cal_word        (cal_word),
        .cal_field       (cal_field),
        .write_band      (write_band),
        .write_i_lo      (write_i_lo),
        .write_i_hi      (write_i_hi),
        .write_g         (write_g),
        .write_alpha_n   (write_alpha_n),
        .write_band_step (write_band_step),
        .write_data      (write_data),
        .band_word       (band_word),
        .fine_word       (fine_word),
        .integral        (integral),
        .g               (g),
        .alpha_n         (alpha_n),
        .band_step       (band_step),
        .status          (status),
        .phi_readback    (phi_readback),
        .dt_readback     (dt_readback),
        .y_readback      (y_readback),
        .cal_data        (cal_data),
        .replaced        (replaced)
    );

    standby u_standby (
        .clk    (clk_ref),
        .rst_n  (rst_n),
        .sleep  (sleep),
        .asleep (asleep)
    );

    phase_det u_phase (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .step         (pd_step),
        .rezero       (pd_rezero),
        .tdc_q        (tdc_sample),
        .cnt_q        (cnt_sample),
        .alpha_n      (alpha_n),
        .skew         (skew),
        .flip         (flip),
        .fcw          (fcw),
        .phase_offset (phase_offset),
        .phi_e        (phi_e),
        .phi_measured (phi_measured),
        .phi_last     (phi_last),
        .in_window    (in_window),
        .replace      (replace),
        .dt_r         (dt_r),
        .dt_f         (dt_f),
        .rise_missing (rise_missing),
        .fall_missing (fall_missing),
        .edges_off    (edges_off),
        .r_v          (r_v),
        .r_v_next     (r_v_next)
    );

    loop_filter #(.FINE_BITS(FINE_BITS)) u_filter (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .step          (filter_step),
        .rezero        (filter_start),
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
        .wdata         (write_data),
        .load          (1'b0),
        .load_value    (32'sd0),
        .gear          (gear),
        .gear_now      (gear_now),
        .integral      (integral),
        .integral_next (integral_next),
        .y             (y),
        .fine_target   (fine_target),
        .fine_low      (fine_low),
        .fine_high     (fine_high),
        .integral_low  (integral_low),
        .integral_high (integral_high),
        .y_readback    (y_readback)
    );

    // Step the sequencer. A re-zero whose sample lies in the count flip waits for
    // the next sample, because R_R would otherwise keep the wrong count. A DCO that
    // runs exactly on frequency can rest inside the window, so the wait ends after
    // eight samples.
    logic       rezero_now;
    logic [2:0] rezero_wait;

    assign rezero_now = state == REZERO && (!in_window || rezero_wait == 3'd7);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            rezero_wait <= '0;
        else if (state == REZERO && !rezero_now && !asleep)
            rezero_wait <= rezero_wait + 3'd1;
        else
            rezero_wait <= '0;
    end

    always_comb begin
        state_next = state;
        if (asleep)
            state_next = PARKED;
        else begin
            case (state)
                PARKED: state_next = START;
                START:  state_next = REZERO;
                REZERO: if (rezero_now && loop_enable) state_next = TRACK;
                default: if (!loop_enable) state_next = REZERO;
            endcase
        end
    end

    assign pd_rezero    = rezero_now;
    assign pd_step      = !asleep && (rezero_now || state == TRACK);
    assign filter_start = rezero_now && loop_enable;
    assign filter_step  = !asleep && !fine_override && (filter_start || (state == TRACK && loop_enable));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state  <= PARKED;
            dco_en <= 1'b0;
        end else begin
            state  <= state_next;
            dco_en <= !asleep;
        end
    end

    // Hold the settings that calibration will own
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            g         <= 16'd8000;
            alpha_n   <= 12'd1180;
            band_step <= 16'h0800;
        end else begin
            if (write_g)         g         <= write_data;
            if (write_alpha_n)   alpha_n   <= write_data[11:0];
            if (write_band_step) band_step <= write_data;
        end
    end

    // Count the samples that the prediction replaced since the last wake
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            replaced <= '0;
        else if (state == START)
            replaced <= '0;
        else if (pd_step && replace && replaced != 16'hffff)
            replaced <= replaced + 16'd1;
    end

    assign locked_next = 1'b0;
    assign locked      = 1'b0;
    assign lost        = 1'b0;
    assign cal_fail    = 1'b0;
    assign cal_data    = '0;

    // Select the codes
    always_comb begin
        band_next = write_band ? write_data[6:0] : band_word;

        if (fine_override)
            fine_next = fine_set;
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
    logic [FINE_UNITS-1:0] fine_thermometer;

    always_comb begin
        for (int i = 0; i < FINE_UNITS; i++)
            fine_thermometer[i] = i < FINE_UNITS - int'(fine_next);
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band_word <= 7'd64;
            fine_word <= FINE_BITS'(1 << (FINE_BITS - 1));
            band_pins <= ~7'd64;
            fine_pins <= FINE_UNITS'({FINE_UNITS{1'b1}} >> (1 << (FINE_BITS - 1)));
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
        else if (pd_step)
            dt_readback <= {edges_off, dt_f, fall_missing, rise_missing, dt_r};
    end

    assign status = {state, 2'd0, lost, fall_missing, rise_missing, dco_en, gear, fcw_refused, cal_fail,
                     locked, state == TRACK};

    // Trace columns 1 to 13 of the line written at this edge. Only benches read
    // them, by hierarchical name.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0]         trace_state;
    logic [1:0]         trace_gear;
    logic signed [31:0] trace_phi_e;
    logic signed [6:0]  trace_dt_r;
    logic signed [6:0]  trace_dt_f;
    logic [1:0]         trace_edges_off;
    logic [15:0]        trace_r_v;
    logic [FINE_BITS-1:0] trace_fine;
    logic [6:0]         trace_band;
    logic signed [31:0] trace_integral;
    logic               trace_enable;
    logic               trace_replaced;
    logic               trace_locked;
    logic [41:0]        y_unused;
    /* verilator lint_on UNUSEDSIGNAL */

    assign trace_state     = state;
    assign trace_gear      = filter_step ? gear_now : gear;
    assign trace_phi_e     = phi_e;
    assign trace_dt_r      = rise_missing ? -7'sd1 : 7'(dt_r);
    assign trace_dt_f      = fall_missing ? -7'sd1 : 7'(dt_f);
    assign trace_edges_off = edges_off;
    assign trace_r_v       = pd_step ? r_v_next : r_v;
    assign trace_fine      = fine_next;
    assign trace_band      = band_next;
    assign trace_integral  = integral_next;
    assign trace_enable    = !asleep;
    assign trace_replaced  = pd_step && replace;
    assign trace_locked    = locked_next;
    assign y_unused        = y;

endmodule
