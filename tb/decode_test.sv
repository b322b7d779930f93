// TDC decode, count unwrap and register test

`timescale 1ps/1fs

module decode_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q = '0;
    logic [4:0]  cnt_q = '0;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [62:0] fine_pins;

    int failures = 0;
    int cases = 0;

    pll_ctrl dut (.*);

    always #2000 clk_ref = !clk_ref;

    `include "bus_tasks.svh"

    // Build a TDC word from runs of equal taps, starting at tap 0
    function automatic logic [47:0] runs(input logic first_level, input int lengths[$]);
        logic [47:0] word;
        logic        level;
        int          tap;
        word  = '0;
        level = first_level;
        tap   = 0;
        foreach (lengths[n]) begin
            for (int i = 0; i < lengths[n] && tap < 48; i++) begin
                word[tap] = level;
                tap++;
            end
            level = !level;
        end
        for (; tap < 48; tap++)
            word[tap] = level;
        return word;
    endfunction

    task automatic check(input string name, input int got, input int expected);
        cases++;
        if (got != expected) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", name, got, expected);
        end
    endtask

    // Wake the loop on a held TDC word and check the re-zero sample
    task automatic decode_case(input string name, input logic [47:0] word, input int dt_r,
                               input int dt_f, input bit rise_missing, input bit fall_missing);
        logic [15:0] dt;
        int          alpha_n;
        int          r;
        int          off;

        alpha_n = 1180;
        if (!rise_missing)
            r = 2 * alpha_n * dt_r;
        else if (!fall_missing)
            r = 2 * alpha_n * dt_f + 32768;
        else
            r = 0;
        off = (r + 2 * alpha_n * 6 > 32768) ? 2 : 1;

        @(posedge clk_ref);
        #100;
        tdc_q = word;
        @(negedge clk_ref);
        sleep = 1'b1;
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        read_reg(5'h13, dt);
        $display("decode %-22s dT_R %2d dT_F %2d missing %b%b off %0d phi_E %0d",
                 name, dt[5:0], dt[13:8], dt[6], dt[7], dt[15:14], dut.u_phase.phi_last);
        check({name, " dT_R"}, rise_missing ? 0 : int'(dt[5:0]), dt_r);
        check({name, " dT_F"}, fall_missing ? 0 : int'(dt[13:8]), dt_f);
        check({name, " rise missing"}, int'(dt[6]), int'(rise_missing));
        check({name, " fall missing"}, int'(dt[7]), int'(fall_missing));
        check({name, " edges off"}, int'(dt[15:14]), off);
        check({name, " phi_E"}, dut.u_phase.phi_last, 39322 - r);
        check({name, " running"}, int'(dut.running), 1);
    endtask

    // Step the count by one FCW with a new TDC word, just after a rising edge
    task automatic unwrap_case(input string name, input logic [47:0] word, input int phi_expected,
                               input int off_expected);
        #100;
        tdc_q = word;
        cnt_q = cnt_q + 5'd18;
        @(posedge clk_ref);
        #1;
        $display("unwrap %-22s phi_E %0d off %0d", name, dut.u_phase.phi_last, dut.u_phase.off_prev);
        check({name, " phi_E"}, dut.u_phase.phi_last, phi_expected);
        check({name, " edges off"}, int'(dut.u_phase.off_prev), off_expected);
    endtask

    task automatic register_case(input string name, input logic [4:0] addr, input logic [15:0] data,
                                 input logic [15:0] expected);
        logic [15:0] value;
        write_reg(addr, data);
        read_reg(addr, value);
        check(name, int'(value), int'(expected));
    endtask

    initial begin
        logic [15:0] value;

        // Reset, with the loop open so that FINE stays put
        apply_reset();
        write_reg(5'h00, 16'h0000);
        cnt_q = 5'd5;

        $display("== TDC decode at re-zero");
        decode_case("rising last", runs(1'b1, '{3, 6, 6, 6}), 3, 9, 0, 0);
        decode_case("falling last", runs(1'b0, '{2, 6, 6, 6}), 8, 2, 0, 0);
        decode_case("bubble in low run", runs(1'b1, '{3, 2, 1, 3, 6}), 3, 9, 0, 0);
        decode_case("bubble at tap 1", runs(1'b1, '{1, 1, 8, 6, 6}), 10, 16, 0, 0);
        decode_case("bubble beside edge", runs(1'b1, '{3, 1, 1, 6, 6}), 4, 11, 0, 0);
        decode_case("rising edge missing", runs(1'b0, '{10}), 0, 10, 1, 0);
        decode_case("falling edge missing", runs(1'b1, '{47}), 47, 0, 0, 1);
        decode_case("no edge", runs(1'b1, '{48}), 0, 0, 1, 1);

        // Cross r + s = 0.5 UI while the count steps by FCW only, so the missing edge
        // must show as a whole UI
        $display("== Count unwrap");
        decode_case("below retimer", runs(1'b1, '{7, 6, 6}), 7, 13, 0, 0);
        unwrap_case("above retimer", runs(1'b1, '{8, 6, 6}), 39322 + 65536 - 2 * 1180 * 8, 2);
        unwrap_case("outside, kept", runs(1'b1, '{11, 6, 6}), 39322 + 65536 - 2 * 1180 * 11, 2);
        unwrap_case("steady", runs(1'b1, '{11, 6, 6}), 39322 + 65536 - 2 * 1180 * 11, 2);

        $display("== Registers");
        register_case("FCW 12", 5'h01, 16'd12, 16'd12);
        register_case("FCW 19 refused", 5'h01, 16'd19, 16'd12);
        read_reg(5'h11, value);
        check("refused flag set", int'(value[1]), 1);
        register_case("FCW 11 refused", 5'h01, 16'd11, 16'd12);
        register_case("FCW 18", 5'h01, 16'd18, 16'd18);
        read_reg(5'h11, value);
        check("refused flag cleared", int'(value[1]), 0);
        register_case("BAND", 5'h02, 16'h0055, 16'h0055);
        check("band pins", int'(band_pins), int'(7'h2a));
        register_case("G", 5'h06, 16'd6400, 16'd6400);
        register_case("ALPHA_N", 5'h07, 16'hffff, 16'h0fff);
        register_case("ALPHA_N back", 5'h07, 16'd1180, 16'd1180);
        register_case("PHASE_OFFSET", 5'h08, 16'h8001, 16'h8001);
        register_case("PHASE_OFFSET back", 5'h08, 16'h0000, 16'h0000);
        register_case("SKEW", 5'h09, 16'hffff, 16'h003f);
        register_case("SKEW back", 5'h09, 16'd6, 16'd6);
        register_case("GEAR_ACQ", 5'h0a, 16'd4, 16'd4);
        register_case("GEAR_MID", 5'h0b, 16'd4, 16'd4);
        register_case("ALPHA_ACQ/MID", 5'h0c, 16'h4048, 16'h4048);
        register_case("ALPHA_TRK", 5'h0d, 16'd54, 16'd54);
        register_case("RHO_ACQ", 5'h0e, 16'hffff, 16'h0fff);
        register_case("RHO_MID", 5'h0f, 16'd48, 16'd48);
        register_case("RHO_TRK", 5'h10, 16'd24, 16'd24);

        // Reload FINE from G * I while parked (G 100 and I 0.2 UI give FINE 20)
        @(negedge clk_ref);
        sleep = 1'b1;
        write_reg(5'h00, 16'h0001);
        register_case("I_LO", 5'h04, 16'h3334, 16'h3334);
        register_case("I_HI", 5'h05, 16'h0000, 16'h0000);
        write_reg(5'h06, 16'd6400);
        @(posedge clk_ref);
        #1;
        read_reg(5'h03, value);
        check("FINE from G * I", int'(value), 20);
        check("fine pins", int'(fine_pins == ({63{1'b1}} >> 20)), 1);
        read_reg(5'h14, value);
        check("Y read-back", int'($signed(value)), 1280);

        // Override FINE
        write_reg(5'h03, 16'd45);
        write_reg(5'h00, 16'h0003);
        @(posedge clk_ref);
        #1;
        read_reg(5'h03, value);
        check("FINE override", int'(value), 45);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "decode_test failed");
        $finish;
    end

endmodule
