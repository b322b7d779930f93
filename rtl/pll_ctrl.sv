// PLL controller

`timescale 1ps/1ps

module pll_ctrl #(
    parameter int FINE_BITS = 7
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

    localparam logic [FINE_BITS-1:0] FINE_MAX = FINE_BITS'(FINE_UNITS);
    localparam logic [FINE_BITS-1:0] FINE_MID = FINE_BITS'(1 << (FINE_BITS - 1));
    localparam logic [15:0]          G_RESET  = 16'(125 << FINE_BITS);

    // Sequencer states
    localparam logic [3:0] PARKED = 4'd0;
    localparam logic [3:0] START  = 4'd1;
    localparam logic [3:0] REZERO = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] COVER  = 4'd4;
    localparam logic [3:0] GAIN   = 4'd5;
    localparam logic [3:0] COUNT  = 4'd6;
    localparam logic [3:0] TRACK  = 4'd7;
    localparam logic [3:0] FAIL   = 4'd8;
    localparam logic [3:0] HOP    = 4'd9;

    logic signed [31:0]   phi_measured;

    logic                 cal_clear;
    logic                 fcw_changed;
    logic                 cal_bypass;
    logic [7:0]           lock_window;
    logic [7:0]           loss_window;
    logic [2:0]           cal_word;
    logic [2:0]           cal_field;
    logic                 fine_low;
    logic                 fine_high;
    logic                 integral_low;
    logic                 integral_high;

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
    logic signed [24:0]   control;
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

    // Calibration
    logic               search_start;
    logic               search_done;
    logic               search_fail;
    logic               covering;
    logic [6:0]         search_band;
    logic [1:0]         search_fine;
    logic               gain_start;
    logic               gain_done;
    logic               gain_fail;
    logic [6:0]         gain_band;
    logic [FINE_BITS-1:0] gain_fine;
    logic [15:0]        gain_g;
    logic signed [31:0] gain_integral;
    logic [15:0]        gain_band_step;
    logic               alpha_settled;
    logic               norm_restart;
    logic               count_start;
    logic               counted;
    logic               hop_down;
    logic               hop_up;
    logic               hop_again;
    logic               recount;
    logic               hop_done;
    logic signed [31:0] error_rest;
    logic               integral_load;
    logic signed [31:0] integral_value;
    logic signed [31:0] integral_adjust;
    logic               table_load;
    logic               sequencer_free;
    logic               lose;
    logic               table_write;
    logic [4:0]         load_fcw;
    logic               load_valid;
    logic [6:0]         load_band;
    logic signed [31:0] load_integral;
    logic [15:0]        load_g;
    logic [11:0]        load_alpha_n;
    logic [15:0]        load_band_step;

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
        .load          (integral_load),
        .load_value    (integral_value),
        .adjust        (integral_adjust),
        .gear          (gear),
        .gear_now      (gear_now),
        .integral      (integral),
        .integral_next (integral_next),
        .y             (y),
        .control       (control),
        .fine_target   (fine_target),
        .fine_low      (fine_low),
        .fine_high     (fine_high),
        .integral_low  (integral_low),
        .integral_high (integral_high),
        .y_readback    (y_readback)
    );

    band_search u_search (
        .clk       (clk_ref),
        .rst_n     (rst_n),
        .start     (search_start),
        .step      (pd_step && state == SEARCH),
        .phi       (phi_measured),
        .in_window (in_window),
        .band_next (search_band),
        .fine_next (search_fine),
        .covering  (covering),
        .done      (search_done),
        .fail      (search_fail)
    );

    dco_gain #(.FINE_BITS(FINE_BITS)) u_gain (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .start         (gain_start),
        .step          (pd_step && state == GAIN),
        .alpha_settled (alpha_settled),
        .band_chosen   (band_word),
        .phi           (phi_measured),
        .in_window     (in_window),
        .band_next     (gain_band),
        .fine_next     (gain_fine),
        .done          (gain_done),
        .fail          (gain_fail),
        .g             (gain_g),
        .integral      (gain_integral),
        .band_step     (gain_band_step)
    );

    // Hold alpha_N in TRACK, where the phase rests and T_D repeats one quantised value
    tdc_norm u_norm (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .step         (pd_step && state != TRACK),
        .restart      (norm_restart || state == TRACK),
        .dt_r         (dt_r),
        .dt_f         (dt_f),
        .rise_missing (rise_missing),
        .fall_missing (fall_missing),
        .search       (state == SEARCH && !covering),
        .cold_start   (search_start),
        .write        (write_alpha_n),
        .load         (table_load),
        .value        (write_alpha_n ? write_data[11:0] : load_alpha_n),
        .alpha_n      (alpha_n),
        .settled      (alpha_settled)
    );

    // Calibration table

    assign load_fcw = fcw_changed ? write_data[4:0] : fcw;

    cal_table u_table (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .clear          (cal_clear),
        .write          (table_write),
        .write_word     (3'(fcw - 5'd12)),
        .band           (band_next),
        .integral       (integral_next),
        .g              (g),
        .alpha_n        (alpha_n),
        .band_step      (band_step),
        .load_word      (3'(load_fcw - 5'd12)),
        .load_valid     (load_valid),
        .load_band      (load_band),
        .load_integral  (load_integral),
        .load_g         (load_g),
        .load_alpha_n   (load_alpha_n),
        .load_band_step (load_band_step),
        .read_word      (cal_word),
        .read_field     (cal_field),
        .read_data      (cal_data)
    );

    // Load the entry of a new word, and reload the running word's entry at a loss of
    // lock, so that the wake count starts from codes that agree with the integral
    logic loss_load;

    assign loss_load  = sequencer_free && state == TRACK && lose && load_valid && !cal_bypass;
    assign table_load = (fcw_changed && load_valid && !cal_bypass) || loss_load;

    // Step the sequencer. A re-zero whose sample lies in the count flip waits for
    // the next sample, because R_R would otherwise keep the wrong count. A DCO that
    // runs exactly on frequency can rest inside the window, so the wait ends after
    // eight samples.
    logic       rezero_now;
    logic [2:0] rezero_wait;
    logic       goal_track;
    logic       goal_next;
    logic       gain_apply;
    logic       running_state;

    assign rezero_now    = state == REZERO && (!in_window || rezero_wait == 3'd7);
    assign running_state = state != PARKED && state != START;

    // Decide the starts apart from the next state, so that no start depends on the
    // filter output through the state logic
    logic rezero_go;
    logic track_next;

    assign sequencer_free = !asleep && !(fcw_changed && running_state)
                            && !(!loop_enable && running_state && state != FAIL);
    assign rezero_go      = sequencer_free && rezero_now;
    assign track_next     = goal_track || cal_bypass;
    assign filter_start   = rezero_go && track_next;
    assign search_start   = rezero_go && !track_next && !load_valid;
    assign recount        = sequencer_free && state == HOP && hop_again;
    assign count_start    = (rezero_go && !track_next && load_valid) || (sequencer_free && state == TRACK && lose)
                            || recount;
    assign gain_start     = sequencer_free && state == SEARCH && search_done && !search_fail;
    assign gain_apply     = sequencer_free && state == GAIN && gain_done && !gain_fail;

    always_comb begin
        state_next = state;
        goal_next  = goal_track;

        if (asleep)
            state_next = PARKED;
        else if (!sequencer_free) begin
            state_next = REZERO;
            goal_next  = 1'b0;
        end else begin
            case (state)
                PARKED: state_next = START;
                START: begin
                    state_next = REZERO;
                    goal_next  = 1'b0;
                end
                REZERO: begin
                    if (filter_start)
                        state_next = TRACK;
                    else if (count_start)
                        state_next = COUNT;
                    else if (search_start)
                        state_next = SEARCH;
                end
                SEARCH: if (search_done) state_next = search_fail ? FAIL : GAIN;
                GAIN: begin
                    if (gain_done) begin
                        state_next = gain_fail ? FAIL : REZERO;
                        goal_next  = 1'b1;
                    end
                end
                COUNT: if (counted) state_next = HOP;
                HOP: begin
                    if (hop_done) begin
                        state_next = REZERO;
                        goal_next  = 1'b1;
                    end else if (hop_again)
                        state_next = COUNT;
                end
                TRACK: if (count_start) state_next = COUNT;
                default: ;
            endcase
        end
    end

    assign pd_rezero   = rezero_now;
    assign pd_step     = !asleep && (rezero_now || (running_state && state != REZERO));
    assign filter_step = !fine_override && (filter_start || (pd_step && state == TRACK));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= PARKED;
            goal_track  <= 1'b0;
            dco_en      <= 1'b0;
            rezero_wait <= '0;
        end else begin
            state      <= state_next;
            goal_track <= goal_next;
            dco_en     <= !asleep;
            if (state == REZERO && !rezero_now && !asleep)
                rezero_wait <= rezero_wait + 3'd1;
            else
                rezero_wait <= '0;
        end
    end

    // Hop one band in tracking once I alone has held FINE at a limit for 16 cycles,
    // moving I by the measured band step
    logic [3:0] hop_count;
    logic       hop_now;
    logic       hop_made;
    logic       track_step;
    logic       no_band_left;

    assign track_step   = filter_step && state == TRACK;
    assign hop_now      = track_step && hop_count == 4'd15 && band_step != '0
                          && ((integral_high && band_word != 7'd127) || (integral_low && band_word != 7'd0));
    assign no_band_left = (fine_high && band_word == 7'd127) || (fine_low && band_word == 7'd0);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            hop_count <= '0;
            hop_made  <= 1'b0;
        end else if (state != TRACK) begin
            hop_count <= '0;
            hop_made  <= 1'b0;
        end else if (track_step) begin
            if (hop_now || !(integral_high || integral_low))
                hop_count <= '0;
            else if (hop_count != 4'd15)
                hop_count <= hop_count + 4'd1;
            if (hop_now)
                hop_made <= 1'b1;
            else if (!fine_low && !fine_high)
                hop_made <= 1'b0;
        end
    end

    // Trim the integral after a tracking hop from the phase change at the new band. That
    // change is the frequency error left by the control of the hop edge, so the integral
    // that holds the frequency is that control plus the change. The change is taken from
    // the measured phases and wrapped to half a UI, because a sample in the flip window
    // may be one edge off, while the error of a hop stays well under half a UI a cycle.
    logic [1:0]         hop_age;
    logic [15:0]        trim_phase;
    logic signed [31:0] trim_control;
    logic               trim_usable;
    logic               trim_now;
    logic signed [15:0] trim_change;
    logic signed [31:0] trim_value;

    assign trim_now    = track_step && hop_age == 2'd2 && trim_usable;
    assign trim_change = $signed(phi_measured[15:0] - trim_phase);
    assign trim_value  = trim_control + 32'(trim_change);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            hop_age      <= '0;
            trim_phase   <= '0;
            trim_control <= '0;
            trim_usable  <= 1'b0;
        end else if (state != TRACK) begin
            hop_age <= '0;
        end else if (track_step) begin
            if (hop_now) begin
                hop_age      <= 2'd1;
                trim_control <= 32'(control);
                trim_usable  <= !(fine_low || fine_high);
            end else if (hop_age == 2'd1) begin
                hop_age    <= 2'd2;
                trim_phase <= phi_measured[15:0];
            end else begin
                hop_age <= '0;
            end
        end
    end

    // Move the integral with the band

    assign integral_load  = table_load || gain_apply;
    assign integral_value = table_load ? load_integral : gain_integral;

    always_comb begin
        integral_adjust = '0;
        if (state == HOP && hop_done)
            integral_adjust = -error_rest;
        else if (hop_now)
            integral_adjust = integral_high ? -$signed({16'd0, band_step}) : $signed({16'd0, band_step});
        else if (trim_now)
            integral_adjust = trim_value - integral;
    end

    // Detect lock and write the table at each lock
    lock_detect u_lock (
        .clk            (clk_ref),
        .rst_n          (rst_n),
        .clear          (state_next != TRACK),
        .step           (pd_step && state == TRACK),
        .phi_e          (phi_e),
        .r_v            (r_v),
        .r_v_next       (r_v_next),
        .fcw            (fcw),
        .alpha_n        (alpha_n),
        .lock_window    (lock_window),
        .loss_window    (loss_window),
        .fine_saturated (fine_low || fine_high),
        .hop_now        (hop_now),
        .hop_made       (hop_made),
        .no_band_left   (no_band_left),
        .locked         (locked),
        .locked_next    (locked_next),
        .lost           (lost),
        .lose           (lose)
    );

    assign table_write = locked_next && !locked;

    standby #(.FINE_BITS(FINE_BITS)) u_standby (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .sleep       (sleep),
        .asleep      (asleep),
        .count_start (count_start),
        .recount     (recount),
        .step        (pd_step && state == COUNT),
        .phi         (phi_measured),
        .in_window   (in_window),
        .band        (band_word),
        .band_step   (band_step),
        .g           (g),
        .integral    (integral),
        .counted     (counted),
        .hop_down    (hop_down),
        .hop_up      (hop_up),
        .hop_again   (hop_again),
        .hop_done    (hop_done),
        .error_rest  (error_rest)
    );

    // Hold the settings that calibration owns
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            g         <= G_RESET;
            band_step <= 16'h0800;
            cal_fail  <= 1'b0;
        end else begin
            if (write_g)
                g <= write_data;
            else if (table_load)
                g <= load_g;
            else if (gain_apply)
                g <= gain_g;

            if (write_band_step)
                band_step <= write_data;
            else if (table_load)
                band_step <= load_band_step;
            else if (gain_apply)
                band_step <= gain_band_step;

            if (search_start || fcw_changed)
                cal_fail <= 1'b0;
            else if ((state == SEARCH && search_done && search_fail) || (state == GAIN && gain_done && gain_fail))
                cal_fail <= 1'b1;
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

    // Select the codes
    logic search_codes;
    logic gain_codes;

    assign search_codes = search_start || (state == SEARCH && !gain_start);
    assign gain_codes   = gain_start || state == GAIN;

    always_comb begin
        if (write_band)
            band_next = write_data[6:0];
        else if (table_load)
            band_next = load_band;
        else if (gain_codes)
            band_next = gain_band;
        else if (search_codes)
            band_next = search_band;
        else if (state == HOP && hop_down)
            band_next = band_word - 7'd1;
        else if (state == HOP && hop_up)
            band_next = band_word + 7'd1;
        else if (hop_now)
            band_next = integral_high ? band_word + 7'd1 : band_word - 7'd1;
        else
            band_next = band_word;

        if (fine_override)
            fine_next = fine_set;
        else if (filter_step)
            fine_next = fine_target;
        else if (gain_codes)
            fine_next = gain_fine;
        else if (search_codes)
            fine_next = (search_fine == 2'd1) ? '0 : (search_fine == 2'd2) ? FINE_MAX : FINE_MID;
        else if (preset_pending)
            fine_next = fine_target;
        else
            fine_next = fine_word;
    end

    // Restart the T_D window after a band move of more than four LSB. Smaller moves
    // keep it, because at the slow end the TDC sees both edges in only part of the
    // cycles and a window must gather its samples over several counts.
    logic [6:0] band_move;

    assign band_move = (band_next > band_word) ? band_next - band_word : band_word - band_next;

    // A new integral or G while the loop is idle reloads FINE from G * I one edge
    // later, so the DCO wakes at the preset frequency.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            preset_pending <= 1'b0;
            norm_restart   <= 1'b0;
        end else begin
            preset_pending <= write_i_lo || write_i_hi || write_g || integral_load || (state == HOP && hop_done);
            norm_restart   <= band_move > 7'd4;
        end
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

    logic [3:0] state_code;

    assign state_code = (state == SEARCH && covering) ? COVER : state;
    assign status     = {state_code, 2'd0, lost, fall_missing, rise_missing, dco_en, gear, fcw_refused,
                         cal_fail, locked, state == TRACK};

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

    assign trace_state     = state_code;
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
