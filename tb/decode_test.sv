// TDC decode, edge rule and prediction test

`timescale 1ps/1fs

module decode_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q = '0;
    logic [4:0]  cnt_q = '0;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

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

    localparam int ALPHA_N = 1180;
    localparam int TAP     = 2 * ALPHA_N;
    localparam int REZERO  = 39322;

    int skew_q2 = 0;

    // Hold a TDC word with the loop open, so that every sample re-zeros
    task automatic decode_case(input string name, input logic [47:0] word, input int dt_r,
                               input int dt_f, input bit rise_missing, input bit fall_missing);
        logic [15:0] dt;
        int          r;
        int          off;

        if (!rise_missing)
            r = TAP * dt_r;
        else if (!fall_missing)
            r = TAP * dt_f + 32768;
        else
            r = 0;
        off = (4 * r + 2 * ALPHA_N * skew_q2 > 131072) ? 2 : 1;

        @(posedge clk_ref);
        #100;
        tdc_q = word;
        repeat (2) @(posedge clk_ref);
        #1;
        read_reg(5'h15, dt);
        $display("decode %-22s dT_R %2d dT_F %2d missing %b%b off %0d phi_E %0d",
                 name, dt[5:0], dt[13:8], dt[6], dt[7], dt[15:14], dut.u_phase.phi_last);
        check({name, " dT_R"}, rise_missing ? 0 : int'(dt[5:0]), dt_r);
        check({name, " dT_F"}, fall_missing ? 0 : int'(dt[13:8]), dt_f);
        check({name, " rise missing"}, int'(dt[6]), int'(rise_missing));
        check({name, " fall missing"}, int'(dt[7]), int'(fall_missing));
        check({name, " edges off"}, int'(dt[15:14]), off);
        check({name, " phi_E"}, dut.u_phase.phi_last, REZERO - r);
        check({name, " re-zero state"}, int'(dut.state), 2);
    endtask

    // Present one sample: the DCO phase at FREF in UI and taps, and the edges that
    // truly fall between FREF and CKR
    task automatic sample(input int whole_ui, input int taps, input int true_off);
        #99;
        tdc_q    = runs(1'b1, '{taps, 14, 14, 14});
        cnt_q    = 5'(whole_ui + true_off);
        @(posedge clk_ref);
        #1;
    endtask

    initial begin
        int phi_before;
        int r_v_before;
        int replaced_before;
        logic [15:0] value;

        apply_reset();

        // Open the loop and place the flip at 0.5 UI with no window
        write_reg(5'h00, 16'h0000);
        write_reg(5'h09, 16'd0);
        write_reg(5'h0a, 16'd0);
        @(negedge clk_ref);
        sleep = 1'b0;
        repeat (6) @(posedge clk_ref);

        $display("== TDC decode at re-zero");
        decode_case("rising last", runs(1'b1, '{3, 6, 6, 6}), 3, 9, 0, 0);
        decode_case("falling last", runs(1'b0, '{2, 6, 6, 6}), 8, 2, 0, 0);
        decode_case("bubble in low run", runs(1'b1, '{3, 2, 1, 3, 6}), 3, 9, 0, 0);
        decode_case("bubble at tap 1", runs(1'b1, '{1, 1, 8, 6, 6}), 10, 16, 0, 0);
        decode_case("bubble beside edge", runs(1'b1, '{3, 1, 1, 6, 6}), 4, 11, 0, 0);
        decode_case("rising edge missing", runs(1'b0, '{10}), 0, 10, 1, 0);
        decode_case("falling edge missing", runs(1'b1, '{47}), 47, 0, 0, 1);
        decode_case("no edge", runs(1'b1, '{48}), 0, 0, 1, 1);
        decode_case("below the flip", runs(1'b1, '{12, 14, 14}), 12, 26, 0, 0);
        decode_case("above the flip", runs(1'b1, '{15, 14, 14}), 15, 29, 0, 0);

        // SKEW 6 taps and FLIP 2 taps: two edges off from dT_R 8, and the window
        // holds dT_R 6 to 9 (alpha_N 1180, so 0.5 UI is 13.9 taps)
        $display("== Edge rule with SKEW and FLIP");
        write_reg(5'h09, 16'd24);
        write_reg(5'h0a, 16'd8);
        skew_q2 = 24;
        decode_case("one off, outside", runs(1'b1, '{5, 14, 14}), 5, 19, 0, 0);
        decode_case("two off, outside", runs(1'b1, '{10, 14, 14}), 10, 24, 0, 0);

        $display("== Re-zero waits outside the window");
        tdc_q = runs(1'b1, '{7, 14, 14});
        phi_before = dut.u_phase.phi_last;
        write_reg(5'h00, 16'h0005);
        repeat (3) @(posedge clk_ref);
        #1;
        check("re-zero waits in the window", int'(dut.state), 2);
        check("phase held while waiting", dut.u_phase.phi_last, phi_before);
        sample(64, 3, 1);
        check("re-zero on the next sample", int'(dut.state), 7);
        check("re-zero phase", dut.u_phase.phi_last, REZERO - 3 * TAP);
        check("re-zero count", int'(dut.u_phase.r_v[4:0]), 0);

        // A steady sample, then one in the window whose count is wrong: the truth
        // is one edge off, the rule says two
        $display("== Prediction in the window");
        sample(64 + 18, 3, 1);
        check("steady phase", dut.u_phase.phi_last, REZERO - 3 * TAP);
        replaced_before = int'(dut.replaced);
        r_v_before = int'(dut.u_phase.r_v);
        #99;
        tdc_q = runs(1'b1, '{8, 14, 14});
        cnt_q = 5'(64 + 18 + 17 + 1);
        @(negedge clk_ref);
        #1;
        check("window sample flagged", int'(dut.trace_replaced), 1);
        check("window sample takes two edges off", int'(dut.edges_off), 2);
        check("prediction is last error plus last change", dut.phi_e, REZERO - 3 * TAP);
        @(posedge clk_ref);
        #1;
        check("count keeps its own state", int'(16'(dut.u_phase.r_v - 16'(r_v_before))), 16);
        check("REPLACED counts the sample", int'(dut.replaced), replaced_before + 1);

        // The next sample lies outside, two edges off: the unwrap adds back the two
        // taken off and the count is right again
        #99;
        tdc_q = runs(1'b1, '{11, 14, 14});
        cnt_q = 5'(64 + 18 + 17 + 18 + 2);
        @(negedge clk_ref);
        #1;
        check("next sample not replaced", int'(dut.trace_replaced), 0);
        check("next sample undoes the count",
              int'(16'(dut.u_phase.r_v_next - 16'(r_v_before))), 17 + 18);
        check("next phase error", dut.phi_e, 65536 + REZERO - 11 * TAP);
        @(posedge clk_ref);
        #1;
        read_reg(5'h1b, value);
        check("REPLACED read-back", int'(value), replaced_before + 1);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "decode_test failed");
        $finish;
    end

endmodule
