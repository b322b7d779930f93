// Tracking hop across a band carry

`timescale 1ps/1fs

module track_hop_test;

    logic        clk_ref;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q;
    logic [4:0]  cnt_q;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    localparam int    ALPHA_N    = 1180;
    localparam real   KBAND_HZ   = 60.0e6;
    localparam real   CARRY_STEP = 1.44;
    localparam int    LOSS_TAPS  = 8;
    localparam int    LOSS_RUN   = 4;
    localparam int    LOCK_LIMIT = 400;
    localparam int    DRIFT_MAX  = 4000;
    localparam int    SETTLE     = 120;

    int failures = 0;
    int cases = 0;

    pll_ctrl dut (.clk_ref, .rst_n, .sleep, .reg_toggle, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                  .tdc_q, .cnt_q, .dco_en, .band_pins, .fine_pins);

    dco_plant plant (.fref(clk_ref), .dco_en, .fine_pins, .band_pins, .tdc_q, .cnt_q);

    `include "bus_tasks.svh"

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // Lock at FCW 18 from preset codes, then drift the ring until the loop hops across
    // the carry between bands 79 and 80, whose step is CARRY_STEP band steps
    task automatic run_scenario(input string name, input int band, input int fine, input real drift_hz);
        int  edges;
        int  hop_edge;
        int  trim_edge;
        int  dropped;
        int  peak;
        int  size;
        int  beyond;
        int  longest;
        int  band_after;
        real offset_hz;

        $display("== %s: band %0d, FINE %0d, drift %.2f MHz a cycle", name, band, fine, drift_hz * 1.0e-6);

        // Park and preset the codes with calibration bypassed
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (2) @(posedge clk_ref);
        plant.kband_hz   = KBAND_HZ;
        plant.carry_band = 80;
        plant.carry_hz   = (CARRY_STEP - 1.0) * KBAND_HZ;
        offset_hz        = (band - plant.band_ref) * KBAND_HZ + (band >= 80 ? plant.carry_hz : 0.0);
        plant.f0_hz      = 4.5e9 - fine * plant.kf_hz - offset_hz;
        write_reg(5'h00, 16'h0005);
        write_reg(5'h01, 16'd18);
        write_reg(5'h02, 16'(band));
        write_reg(5'h06, 16'd16000);
        write_reg(5'h07, 16'(ALPHA_N));
        write_reg(5'h1a, 16'(int'(KBAND_HZ / 250.0e6 * 65536.0)));
        write_reg(5'h0b, 16'd8);
        write_reg(5'h0c, 16'd4);
        write_reg(5'h0f, 16'd0);
        write_reg(5'h04, 16'(int'(fine / 250.0 * 65536.0)));
        write_reg(5'h05, 16'd0);

        // Wake and wait for LOCKED
        @(negedge clk_ref);
        sleep = 1'b0;
        edges = 0;
        while (!dut.locked && edges < LOCK_LIMIT) begin
            @(posedge clk_ref);
            edges++;
        end
        check({name, " locked before the drift"}, dut.locked);
        $display("%s: locked after %0d edges at band %0d, FINE %0d", name, edges, dut.band_word, dut.fine_word);

        // Drift until a hop, then let it settle, and watch LOCKED and phi_E on every step
        hop_edge   = -1;
        trim_edge  = -1;
        dropped    = 0;
        peak       = 0;
        beyond     = 0;
        longest    = 0;
        edges      = 0;
        while (edges < DRIFT_MAX && (hop_edge < 0 || edges < hop_edge + SETTLE)) begin
            @(negedge clk_ref);
            #1;
            if (dut.hop_now && hop_edge < 0) begin
                hop_edge = edges;
                $display("%s: hop from band %0d at edge %0d, I %.5f UI", name, dut.band_word, edges,
                         dut.integral / 65536.0);
            end
            if (dut.trim_now && trim_edge < 0) begin
                trim_edge = edges;
                $display("%s: trim at edge %0d, I %.5f to %.5f UI", name, edges, dut.integral / 65536.0,
                         dut.trim_value / 65536.0);
            end
            if (dut.pd_step && hop_edge >= 0) begin
                size = dut.phi_e < 0 ? -dut.phi_e : dut.phi_e;
                if (size > peak) peak = size;
                beyond = size > 2 * ALPHA_N * LOSS_TAPS ? beyond + 1 : 0;
                if (beyond > longest) longest = beyond;
            end
            @(posedge clk_ref);
            #1;
            if (!dut.locked) dropped++;
            if (hop_edge < 0) plant.f0_hz = plant.f0_hz + drift_hz;
            edges++;
        end
        band_after = int'(dut.band_word);

        $display("%s: band %0d after the hop, largest phi_E %.2f taps, %0d samples in a row beyond %0d taps, LOCKED clear on %0d edges, FINE %0d",
                 name, band_after, peak / (2.0 * ALPHA_N), longest, LOSS_TAPS, dropped, dut.fine_word);
        check({name, " hop across the carry"}, hop_edge >= 0 && band_after == (drift_hz < 0 ? band + 1 : band - 1));
        check({name, " integral trimmed two steps after the hop"}, trim_edge == hop_edge + 2);
        check({name, " fewer samples beyond the loss window than a loss of lock needs"}, longest < LOSS_RUN);
        check({name, " LOCKED held"}, dropped == 0);
        check({name, " thermometer pins"}, plant.bad_codes == 0);
    endtask

    initial begin
        apply_reset();

        // A slower ring calls for a faster band, so the drift down hops up and the drift up hops down
        run_scenario("up across the carry", 79, 100, -0.02e6);
        run_scenario("down across the carry", 80, 27, 0.02e6);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "track_hop_test failed");
        $finish;
    end

endmodule
