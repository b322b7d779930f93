// Calibration, lock and table test on the behavioural plant

`timescale 1ps/1fs

`ifndef FINE_BITS
`define FINE_BITS 7
`endif

module cal_test;

    localparam int FINE_BITS = `FINE_BITS;
    localparam int FINE_UNITS = 2**FINE_BITS - 1;
    localparam int MARGIN = 2**(FINE_BITS - 3);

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

    pll_ctrl #(.FINE_BITS(FINE_BITS)) dut (.clk_ref, .rst_n, .sleep, .reg_toggle, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                  .tdc_q, .cnt_q, .dco_en, .band_pins, .fine_pins);

    dco_plant #(.FINE_UNITS(FINE_UNITS)) plant (.fref(clk_ref), .dco_en, .fine_pins, .band_pins, .tdc_q, .cnt_q);

    `include "bus_tasks.svh"

    task automatic check(input string name, input bit ok);
        cases++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end else
            $display("ok   %s", name);
    endtask

    // Log every change of state, and watch LOCKED
    string path = "";
    int    lock_drops = 0;
    int    edges = 0;
    int    last_state = -1;

    always @(posedge clk_ref) begin
        #1;
        edges++;
        if (int'(dut.state_code) != last_state) begin
            last_state = int'(dut.state_code);
            path = {path, $sformatf(" %0d", last_state)};
        end
    end

    // Check each successive approximation against the largest value whose product
    // stays within its target
    int  alpha_sar_checks = 0;
    int  alpha_sar_errors = 0;
    int  g_sar_checks = 0;
    int  g_sar_errors = 0;
    bit  alpha_busy_last = 1'b0;
    bit  g_busy_last = 1'b0;

    always @(posedge clk_ref) begin
        #1;
        if (alpha_busy_last && !dut.u_norm.sar_busy && !dut.u_norm.sar_armed) begin
            longint expected;
            expected = 64'd262144 / longint'(dut.u_norm.sar_sum);
            if (expected > 4095) expected = 4095;
            alpha_sar_checks++;
            if (longint'(dut.alpha_n) != expected) begin
                alpha_sar_errors++;
                $display("alpha_N search gave %0d, expected %0d", dut.alpha_n, expected);
            end
        end
        if (g_busy_last && !dut.u_gain.sar_busy) begin
            longint expected;
            expected = (64'd1 << (FINE_BITS + 25)) / longint'(dut.u_gain.sar_span);
            if (expected > 65535) expected = 65535;
            g_sar_checks++;
            if (longint'(dut.u_gain.g) != expected) begin
                g_sar_errors++;
                $display("G search gave %0d, expected %0d", dut.u_gain.g, expected);
            end
        end
        alpha_busy_last = dut.u_norm.sar_busy;
        g_busy_last     = dut.u_gain.sar_busy;
    end

    // Run until LOCKED or a limit, and return the cycles taken
    task automatic run_to_lock(input int limit, output int cycles);
        cycles = 0;
        while (!dut.locked && cycles < limit) begin
            @(posedge clk_ref);
            #2;
            cycles++;
        end
    endtask

    // Record the FINE that the rest of each wake hop leaves
    int hop_fine = -1;

    always @(posedge clk_ref)
        if (dut.state == 4'd9 && dut.hop_done)
            hop_fine <= int'(dut.u_standby.rest_fine);

    task automatic start_path();
        path = "";
        last_state = -1;
    endtask

    function automatic bit near(input real got, input real expected, input real tolerance);
        return got > expected * (1.0 - tolerance) && got < expected * (1.0 + tolerance);
    endfunction

    // Read one table field through CAL_INDEX and CAL_DATA
    task automatic read_entry(input int fcw, input int field, output logic [15:0] data);
        write_reg(5'h18, 16'((field << 4) | (fcw - 12)));
        read_reg(5'h19, data);
    endtask

    // alpha_N is held to 1.5 % at 8 ps taps and 3 % at 13 ps taps, because eight
    // samples of T_D, each quantised to two taps, scatter the search result by about
    // 1 % and 1.7 % rms.
    initial begin
        int          cycles;
        int          band_before;
        logic [15:0] value;
        real         alpha_expected;
        real         period_ps;

        // Keep the fine range at 126 MHz whatever the width of the fine word
        plant.kf_hz = 126.0e6 / FINE_UNITS;
        plant.f0_hz = 4.485e9 - plant.kf_hz * (FINE_UNITS + 1) / 2;
        $display("== FINE_BITS %0d: %0d fine units of %.3f MHz", FINE_BITS, FINE_UNITS, plant.kf_hz * 1.0e-6);
        apply_reset();
        write_reg(5'h09, 16'd25);

        $display("== Cold calibration at FCW 18");
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(600, cycles);
        $display("states%s, lock after %0d cycles", path, cycles);
        period_ps = 1.0e12 / 4.5e9;
        alpha_expected = 32768.0 * plant.tap_ps / period_ps;
        $display("band %0d, G %0d, alpha_N %0d (expected %.1f), band step %0d, FINE %0d",
                 dut.band_word, dut.g, dut.alpha_n, alpha_expected, dut.band_step, dut.fine_word);
        check("states run search, cover, gain, re-zero and track", path == " 0 1 2 3 4 5 2 7");
        check("locked within 2 us", dut.locked && cycles < 500);
        check("band search picks band 64", dut.band_word == 7'd64);
        check("alpha_N within 1.5 %", near(real'(dut.alpha_n), alpha_expected, 0.015));
        check("G within 2 %", near(real'(dut.g), 64.0 * 250.0e6 / plant.kf_hz, 0.02));
        check("band step within 3 %", near(real'(dut.band_step), 65536.0 * plant.kband_hz / 250.0e6, 0.03));
        read_entry(18, 0, value);
        check("table entry of FCW 18 written", value == 16'h8040);
        read_entry(18, 3, value);
        check("table G", value == dut.g);

        $display("== New word never locked: FCW 16 runs calibration");
        start_path();
        write_reg(5'h01, 16'd16);
        run_to_lock(600, cycles);
        $display("states%s, lock after %0d cycles, band %0d", path, cycles, dut.band_word);
        check("FCW 16 calibrates and locks", dut.locked && path == " 7 2 3 4 5 2 7");
        alpha_expected = 32768.0 * plant.tap_ps / (1.0e12 / 4.0e9);
        $display("alpha_N %0d, expected %.1f", dut.alpha_n, alpha_expected);
        check("alpha_N at FCW 16 within 1.5 %", near(real'(dut.alpha_n), alpha_expected, 0.015));

        $display("== Table reload on FCW change back to 18");
        start_path();
        write_reg(5'h01, 16'd18);
        check("codes of FCW 18 loaded", dut.band_word == 7'd64);
        run_to_lock(300, cycles);
        $display("states%s, lock after %0d cycles", path, cycles);
        check("reload relocks without search", dut.locked && path == " 7 2 6 9 2 7");
        check("reload relocks within 0.4 us", cycles < 100);

        $display("== Refused word keeps the running one");
        write_reg(5'h01, 16'd20);
        read_reg(5'h13, value);
        check("FCW_REFUSED set", value[3] == 1'b1);
        check("running word kept and still locked", dut.fcw == 5'd18 && dut.locked);

        $display("== Wake after a 110 MHz drift");
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        band_before = int'(dut.band_word);
        plant.f0_hz = plant.f0_hz - 110.0e6;
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(300, cycles);
        $display("states%s, lock after %0d cycles from SLEEP low, band %0d -> %0d, FINE %0d after the hop",
                 path, cycles, band_before, dut.band_word, hop_fine);
        check("wake counts, hops, counts again and takes the last step", path == " 0 1 2 6 9 6 9 2 7");
        check("band moved up by 3", int'(dut.band_word) == band_before + 3);
        check("hop leaves FINE an eighth of the range inside both ends",
              hop_fine >= MARGIN && hop_fine <= FINE_UNITS - MARGIN);
        check("relock within 0.4 us", dut.locked && cycles < 100);

        $display("== Slow drift across a band edge while locked");
        band_before = int'(dut.band_word);
        lock_drops = 0;
        for (int n = 0; n < 8000 && int'(dut.band_word) == band_before; n++) begin
            @(posedge clk_ref);
            #2;
            plant.f0_hz = plant.f0_hz + 0.02e6;
            if (!dut.locked) lock_drops++;
        end
        repeat (100) begin
            @(posedge clk_ref);
            #2;
            plant.f0_hz = plant.f0_hz + 0.02e6;
            if (!dut.locked) lock_drops++;
        end
        $display("band %0d -> %0d, FINE %0d, cycles unlocked %0d", band_before, dut.band_word,
                 dut.fine_word, lock_drops);
        check("band hopped down by one", int'(dut.band_word) == band_before - 1);
        check("lock held through the hop", lock_drops == 0);

        $display("== Loss of lock on a 150 MHz jump");
        start_path();
        plant.f0_hz = plant.f0_hz + 150.0e6;
        cycles = 0;
        while (dut.locked && cycles < 40) begin
            @(posedge clk_ref);
            #2;
            cycles++;
        end
        read_reg(5'h13, value);
        $display("lock lost after %0d cycles, STATUS %04h", cycles, value);
        check("loss of lock detected", !dut.locked && value[9] == 1'b1);
        run_to_lock(300, cycles);
        $display("states%s, relock after %0d cycles", path, cycles);
        check("relocks after the loss", dut.locked && path == " 7 6 9 6 9 2 7");
        check("relocks after the loss within 0.4 us", cycles < 100);
        read_reg(5'h13, value);
        check("LOST cleared at lock", value[9] == 1'b0);

        $display("== Sleep during band search, then a cold calibration at 13 ps taps");
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        write_reg(5'h00, 16'h0009);
        plant.tap_ps = 13.0;
        @(negedge clk_ref);
        sleep = 1'b0;
        while (dut.state_code != 4'd3) @(posedge clk_ref);
        repeat (30) @(posedge clk_ref);
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        check("parked from band search", dut.state_code == 4'd0 && !dco_en);
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(600, cycles);
        $display("states%s, lock after %0d cycles, alpha_N %0d", path, cycles, dut.alpha_n);
        check("search restarts after the wake and locks", dut.locked && path == " 0 1 2 3 4 5 2 7");
        alpha_expected = 32768.0 * plant.tap_ps / (1.0e12 / 4.5e9);
        check("alpha_N at 13 ps taps within 3 %", near(real'(dut.alpha_n), alpha_expected, 0.03));
        plant.tap_ps = 8.0;

        $display("== CAL_BYPASS wakes on the written codes");
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        write_reg(5'h00, 16'h0005);
        write_reg(5'h02, 16'd66);
        write_reg(5'h06, 16'd7900);
        write_reg(5'h07, 16'd1234);
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (120) @(posedge clk_ref);
        #2;
        $display("states%s, band %0d, G %0d, alpha_N %0d", path, dut.band_word, dut.g, dut.alpha_n);
        check("bypass goes straight to tracking", path == " 0 1 2 7");
        check("bypass keeps the written G and alpha_N", dut.g == 16'd7900 && dut.alpha_n == 12'd1234);
        write_reg(5'h00, 16'h0001);

        $display("== FCW changed while parked loads its entry and relocks like a wake");
        write_reg(5'h01, 16'd16);
        run_to_lock(600, cycles);
        check("FCW 16 calibrated again after CAL_CLEAR", dut.locked);
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        write_reg(5'h01, 16'd18);
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(300, cycles);
        $display("states%s, lock after %0d cycles from SLEEP low, band %0d", path, cycles, dut.band_word);
        check("parked word change wakes through the count", dut.locked && path == " 0 1 2 6 9 2 7");
        check("locked on the new word within 0.4 us", dut.fcw == 5'd18 && cycles < 100);

        $display("== Target beyond the band range sets CAL_FAIL");
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        plant.kband_hz = 5.0e6;
        write_reg(5'h01, 16'd12);
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (300) @(posedge clk_ref);
        #2;
        read_reg(5'h13, value);
        $display("states%s, STATUS %04h, band %0d, FINE %0d", path, value, dut.band_word, dut.fine_word);
        check("calibration fails", dut.state_code == 4'd8 && value[2] == 1'b1 && value[15:12] == 4'd8);
        begin
            logic [6:0]  band_held;
            logic [FINE_UNITS-1:0] fine_held;
            band_held = band_pins;
            fine_held = fine_pins;
            repeat (20) @(posedge clk_ref);
            #2;
            check("DCO holds its last code", band_pins == band_held && fine_pins == fine_held);
            check("last code is band 0 at the fastest fine word", dut.band_word == 7'd0 && int'(dut.fine_word) == FINE_UNITS);
        end

        $display("== Target beside the chosen band locks through its neighbour");
        @(negedge clk_ref);
        sleep = 1'b1;
        repeat (6) @(posedge clk_ref);
        plant.kband_hz = 100.0e6;
        plant.f0_hz    = 3.0e9 - 80.0e6 - plant.kf_hz * (FINE_UNITS + 1) / 2;
        write_reg(5'h00, 16'h0009);
        start_path();
        @(negedge clk_ref);
        sleep = 1'b0;
        run_to_lock(600, cycles);
        $display("states%s, lock after %0d cycles, band %0d, FINE %0d", path, cycles, dut.band_word,
                 dut.fine_word);
        check("target at a band edge locks", dut.locked && dut.band_word == 7'd65);

        $display("%0d alpha_N and %0d G searches checked", alpha_sar_checks, g_sar_checks);
        check("alpha_N searches exact", alpha_sar_checks >= 3 && alpha_sar_errors == 0);
        check("G searches exact", g_sar_checks >= 3 && g_sar_errors == 0);
        check("thermometer pins", plant.bad_codes == 0);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "cal_test failed");
        $finish;
    end

endmodule
