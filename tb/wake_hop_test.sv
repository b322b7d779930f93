// Wake hop across a band carry

`timescale 1ps/1fs

module wake_hop_test;

    localparam int FINE_UNITS = 127;
    localparam int MARGIN = 16;

    // Steps of 34 fine LSB, and 49 LSB into and out of bit 5 (1.44 steps), as in the
    // measured ff bank between bands 31 and 32
    localparam real KF_HZ = 1.0e6;
    localparam real KBAND_HZ = 34.0e6;
    localparam real HEAVY_HZ = 15.0e6;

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
    logic [FINE_UNITS-1:0] fine_pins;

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
        end else
            $display("ok   %s", name);
    endtask

    // Log every change of state
    string path = "";
    int    last_state = -1;

    always @(posedge clk_ref) begin
        #1;
        if (int'(dut.state_code) != last_state) begin
            last_state = int'(dut.state_code);
            path = {path, $sformatf(" %0d", last_state)};
        end
    end

    task automatic start_path();
        path = "";
        last_state = -1;
    endtask

    // Record the bands that HOP visits
    string hop_bands = "";

    always @(posedge clk_ref) begin
        #1;
        if (dut.state == 4'd9)
            hop_bands = {hop_bands, $sformatf(" %0d", dut.band_word)};
    end

    task automatic run_to_lock(input int limit, output int cycles);
        cycles = 0;
        while (!dut.locked && cycles < limit) begin
            @(posedge clk_ref);
            #2;
            cycles++;
        end
    endtask

    // Fine word, not rounded, that puts the plant on a frequency in a band
    function automatic real fine_needed(input int band, input real target_hz);
        real band_hz;
        band_hz = plant.f0_hz + (band - plant.band_ref) * plant.kband_hz
                  + ((band >> plant.heavy_bit & 1) - (plant.band_ref >> plant.heavy_bit & 1)) * plant.heavy_hz;
        return (target_hz - band_hz) / plant.kf_hz;
    endfunction

    task automatic park();
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
    endtask

    // Calibrate a new word with the plant's f0 set so that band search picks the band
    // asked for with the target at the fine word given
    task automatic calibrate(input int fcw, input int band, input real fine);
        int cycles;
        plant.f0_hz = fcw * 250.0e6 - fine * KF_HZ - (band - plant.band_ref) * KBAND_HZ
                      - ((band >> 5 & 1) - (plant.band_ref >> 5 & 1)) * HEAVY_HZ;
        write_reg(5'h01, 16'(fcw));
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(600, cycles);
        $display("FCW %0d: states%s, lock after %0d cycles, band %0d, FINE %0d, band step %0d (%.1f fine LSB)",
                 fcw, path, cycles, dut.band_word, dut.fine_word, dut.band_step,
                 dut.band_step * 250.0e6 / 65536.0 / KF_HZ);
        check($sformatf("FCW %0d calibrates and locks in band %0d", fcw, band),
              dut.locked && int'(dut.band_word) == band);
    endtask

    // Park, move the plant by a drift and wake; return the bands moved and the true FINE after it
    task automatic wake_after(input real drift_hz, input string expected_path, input int expected_steps);
        int  band_before;
        int  cycles;
        real target_hz;
        real fine_after;
        park();
        band_before = int'(dut.band_word);
        target_hz = dut.fcw * 250.0e6;
        plant.f0_hz = plant.f0_hz + drift_hz;
        $display("drift %.0f MHz: FINE %.1f needed in band %0d", drift_hz * 1.0e-6,
                 fine_needed(band_before, target_hz), band_before);
        start_path();
        hop_bands = "";
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(300, cycles);
        fine_after = fine_needed(int'(dut.band_word), target_hz);
        $display("states%s, HOP bands%s, lock after %0d cycles from SLEEP low, band %0d -> %0d, FINE %.1f needed there",
                 path, hop_bands, cycles, band_before, dut.band_word, fine_after);
        check($sformatf("wake path%s", expected_path), path == expected_path);
        check($sformatf("band moved by %0d", expected_steps), int'(dut.band_word) == band_before + expected_steps);
        check("FINE needed after the hop inside the margins", fine_after >= MARGIN && fine_after <= FINE_UNITS - MARGIN);
        check("relock within 0.4 us", dut.locked && cycles < 100);
    endtask

    initial begin
        plant.kf_hz     = KF_HZ;
        plant.kband_hz  = KBAND_HZ;
        plant.heavy_bit = 5;
        plant.heavy_hz  = HEAVY_HZ;
        apply_reset();
        write_reg(5'h09, 16'd25);

        // Three steps up from band 29 cross the carry into bit 5, where 34 LSB a step
        // would call for a fourth
        $display("== Hop up across the carry from band 31 to 32");
        calibrate(14, 29, 80.0);
        wake_after(-140.0e6, " 0 1 2 6 9 6 9 2 7", 3);

        $display("== Hop down across the carry from band 32 to 31");
        calibrate(15, 34, 80.0);
        wake_after(173.0e6, " 0 1 2 6 9 6 9 2 7", -3);

        // One step is taken on the first count and needs no second one
        $display("== One step needs no second count");
        wake_after(25.0e6, " 0 1 2 6 9 2 7", -1);

        $display("== No step");
        wake_after(-20.0e6, " 0 1 2 6 9 2 7", 0);

        check("thermometer pins", plant.bad_codes == 0);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "wake_hop_test failed");
        $finish;
    end

endmodule
