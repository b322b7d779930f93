// Behavioural DCO, TDC and counter

`timescale 1ps/1fs

module dco_plant #(
    parameter int FINE_UNITS = 127
) (
    output logic        fref,
    input  logic        dco_en,
    input  logic [FINE_UNITS-1:0] fine_pins,
    input  logic [6:0]  band_pins,
    output logic [47:0] tdc_q,
    output logic [4:0]  cnt_q
);

    real f0_hz        = 4.436e9;
    real kf_hz        = 1.0e6;
    real kband_hz     = 30.0e6;
    int  band_ref     = 64;
    int  carry_band   = 128;
    real carry_hz     = 0.0;
    int  heavy_bit    = 0;
    real heavy_hz     = 0.0;
    real tap_ps       = 8.0;
    real retime_ps    = 50.0;
    real park_phase   = 0.3;
    real ref_period   = 4000.0;
    real ui_ps        = 1.0e12 / 4.5e9;

    int  step_edge    = -1;
    real step_ui      = 0.0;

    int  edge_count   = 0;
    int  fine_code    = 64;
    int  band_code    = 64;
    int  bad_codes    = 0;
    real freq_hz      = 0.0;

    real theta;
    real t_edge;
    real t_next;

    function automatic real frac(input real x);
        return x - $floor(x);
    endfunction

    function automatic logic level_at(input real phase);
        return frac(phase) < 0.5;
    endfunction

    // Read the banks, which count capacitors switched in
    function automatic void read_codes();
        int zeros;
        zeros = 0;
        for (int i = 0; i < FINE_UNITS; i++)
            if (!fine_pins[i]) zeros++;
        if (fine_pins != ({FINE_UNITS{1'b1}} >> zeros)) begin
            bad_codes++;
            $display("plant: fine pins not a thermometer code: %h", fine_pins);
        end
        fine_code = zeros;
        band_code = int'(7'(~band_pins));
        freq_hz = dco_en ? f0_hz + fine_code * kf_hz + (band_code - band_ref) * kband_hz
                           + (band_code >= carry_band ? carry_hz : 0.0)
                           + ((band_code >> heavy_bit & 1) - (band_ref >> heavy_bit & 1)) * heavy_hz : 0.0;
    endfunction

    // Every delay below runs to a computed edge time and is never zero.
    /* verilator lint_off ZERODLY */
    initial begin
        logic [47:0] q_new;
        int          count_new;
        real         theta_retime;
        real         theta_ckr;
        real         t_ckr;

        fref   = 1'b0;
        tdc_q  = '0;
        cnt_q  = '0;
        theta  = park_phase;
        t_edge = 0.0;
        t_next = ref_period;

        forever begin
            #(t_next - $realtime);

            // Sample the TDC with the frequency of the cycle that ends here
            for (int i = 0; i < 48; i++)
                q_new[i] = level_at(theta + freq_hz * (t_next - t_edge - i * tap_ps) * 1.0e-12);
            theta  = theta + freq_hz * (t_next - t_edge) * 1.0e-12;
            t_edge = t_next;
            fref   = 1'b1;
            edge_count++;

            // Take the codes that leave on this edge
            #0.001;
            read_codes();

            // Count up to the second falling edge after FREF_R
            if (freq_hz > 0.0) begin
                theta_retime = theta + freq_hz * retime_ps * 1.0e-12;
                theta_ckr    = $floor(theta_retime - 0.5) + 2.5;
                t_ckr        = t_edge + (theta_ckr - theta) / freq_hz * 1.0e12;
            end else begin
                theta_ckr = theta;
                t_ckr     = t_edge + 500.0;
            end
            count_new = int'($floor(theta_ckr)) % 32;

            #(t_edge + 80.0 - $realtime);
            tdc_q = q_new;
            #(t_ckr + 200.0 - $realtime);
            cnt_q = 5'(count_new);

            #(t_edge + ref_period / 2.0 - $realtime);
            fref = 1'b0;

            t_next = t_edge + ref_period;
            if (edge_count + 1 == step_edge)
                t_next = t_next - step_ui * ui_ps;
        end
    end
    /* verilator lint_on ZERODLY */

endmodule
