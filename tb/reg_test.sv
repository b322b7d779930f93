// Register port and synchroniser test

`timescale 1ps/1fs

module reg_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep = 1'b1;
    logic        reg_toggle = 1'b0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [47:0] tdc_q = {{30{1'b1}}, {14{1'b0}}, {4{1'b1}}};
    logic [4:0]  cnt_q = '0;
    logic        dco_en;
    logic [6:0]  band_pins;
    logic [126:0] fine_pins;

    int failures = 0;
    int cases = 0;

    pll_ctrl dut (.*);

    always #2000 clk_ref = !clk_ref;

    // Step the count by FCW each cycle, so the loop runs on a steady phase
    always @(posedge clk_ref) begin
        #100;
        cnt_q <= cnt_q + 5'(dut.fcw);
    end

    `include "bus_tasks.svh"

    task automatic check(input string name, input int got, input int expected);
        cases++;
        if (got != expected) begin
            failures++;
            $display("FAIL %s: got %0d, expected %0d", name, got, expected);
        end
    endtask

    task automatic register_case(input string name, input logic [4:0] addr, input logic [15:0] data,
                                 input logic [15:0] expected);
        logic [15:0] value;
        write_reg(addr, data);
        read_reg(addr, value);
        check(name, int'(value), int'(expected));
    endtask

    // Watch FCW on every edge, which must only ever hold a word that was written
    bit fcw_watch = 1'b0;
    int fcw_bad = 0;

    always @(posedge clk_ref) begin
        #1;
        if (fcw_watch && dut.fcw != 5'd15 && dut.fcw != 5'd16)
            fcw_bad++;
    end

    // Every random delay below is at least 1 ps.
    /* verilator lint_off ZERODLY */
    initial begin
        logic [15:0] value;
        int          offset;
        int          edges;
        int          seed;
        logic [15:0] reset_values[28];
        logic [126:0] fine_held;
        logic [6:0]  band_held;
        logic [31:0] integral_held;

        seed = 7;
        apply_reset();

        $display("== Reset values");
        reset_values = '{16'h0001, 16'd18, 16'd64, 16'd64, 16'h4189, 16'h0000, 16'd16000, 16'd1180,
                         16'd0, 16'd16, 16'd8, 16'd24, 16'd12, 16'h4048, 16'd54, 16'd64,
                         16'd48, 16'd24, 16'h0802, 16'd0, 16'd0, 16'd0, 16'd0, 16'd64,
                         16'd0, 16'd0, 16'h0800, 16'd0};
        foreach (reset_values[addr]) begin
            if (addr >= 'h13 && addr <= 'h16)
                continue;
            read_reg(5'(addr), value);
            check($sformatf("reset value at 0x%02h", addr), int'(value), int'(reset_values[addr]));
        end
        read_reg(5'h1f, value);
        check("unused address reads 0", int'(value), 0);

        $display("== Write and read back");
        write_reg(5'h00, 16'h0000);
        register_case("FCW 12", 5'h01, 16'd12, 16'd12);
        register_case("FCW 19 refused", 5'h01, 16'd19, 16'd12);
        read_reg(5'h13, value);
        check("FCW_REFUSED set", int'(value[3]), 1);
        register_case("FCW 11 refused", 5'h01, 16'd11, 16'd12);
        register_case("FCW 44 refused", 5'h01, 16'd44, 16'd12);
        register_case("FCW 18", 5'h01, 16'd18, 16'd18);
        read_reg(5'h13, value);
        check("FCW_REFUSED cleared", int'(value[3]), 0);
        register_case("BAND", 5'h02, 16'hff55, 16'h0055);
        check("band pins", int'(band_pins), int'(7'h2a));
        register_case("FINE_SET", 5'h03, 16'hffff, 16'h007f);
        register_case("G", 5'h06, 16'd6400, 16'd6400);
        register_case("ALPHA_N", 5'h07, 16'hffff, 16'h0fff);
        register_case("ALPHA_N back", 5'h07, 16'd1180, 16'd1180);
        register_case("PHASE_OFFSET", 5'h08, 16'h8001, 16'h8001);
        register_case("PHASE_OFFSET back", 5'h08, 16'h0000, 16'h0000);
        register_case("SKEW", 5'h09, 16'hffff, 16'h00ff);
        register_case("FLIP", 5'h0a, 16'hffff, 16'h003f);
        register_case("GEAR_ACQ", 5'h0b, 16'hff04, 16'h0004);
        register_case("GEAR_MID", 5'h0c, 16'd5, 16'd5);
        register_case("ALPHA_AM", 5'h0d, 16'h4148, 16'h4148);
        register_case("ALPHA_TRK", 5'h0e, 16'hff36, 16'h0036);
        register_case("RHO_ACQ", 5'h0f, 16'hffff, 16'h0fff);
        register_case("RHO_MID", 5'h10, 16'd49, 16'd49);
        register_case("RHO_TRK", 5'h11, 16'd25, 16'd25);
        register_case("LOCK_WIN", 5'h12, 16'h0903, 16'h0903);
        register_case("CAL_INDEX", 5'h18, 16'hffff, 16'h0077);
        register_case("BAND_STEP", 5'h1a, 16'h0923, 16'h0923);
        register_case("STATUS ignores writes", 5'h13, 16'hffff, {4'd0, 12'h0});
        register_case("CTRL", 5'h00, 16'hfffe, 16'h0006);
        register_case("CTRL back", 5'h00, 16'h0000, 16'h0000);

        // Watch live FINE after one access while FINE_OVR moves it
        write_reg(5'h03, 16'd17);
        read_reg(5'h17, value);
        check("live FINE not yet FINE_SET", int'(value != 16'd17), 1);
        @(negedge clk_ref);
        force dut.fine_override = 1'b1;
        repeat (2) @(posedge clk_ref);
        #1;
        check("REG_RDATA refreshed without an access", int'(reg_rdata), 17);
        release dut.fine_override;
        write_reg(5'h00, 16'h0000);
        read_reg(5'h17, value);
        check("live FINE holds after override", int'(value), 17);

        $display("== Toggle timing at 40 offsets");
        for (int n = 0; n < 40; n++) begin
            logic [7:0] old_length;
            @(posedge clk_ref);
            offset = (n == 0) ? 1 : (n == 1) ? 3999 : $urandom(seed) % 3999 + 1;
            seed++;
            old_length = dut.gear_acq_len;
            reg_write = 1'b1;
            reg_addr  = 5'h0b;
            reg_wdata = 16'(old_length + 8'd1);
            #(offset);
            reg_toggle = !reg_toggle;
            edges = 0;
            while (dut.gear_acq_len == old_length && edges < 6) begin
                @(posedge clk_ref);
                #1;
                edges++;
            end
            check($sformatf("write at offset %0d ps lands on the third edge", offset), edges, 3);
        end

        // Change address and data at random offsets outside the hold window, and
        // step FCW between 15 and 16 with every bit changing
        $display("== Data changing with the protocol");
        write_reg(5'h01, 16'd15);
        fcw_watch = 1'b1;
        for (int n = 0; n < 24; n++) begin
            logic [15:0] word;
            word = (n % 2 == 0) ? 16'd16 : 16'd15;
            @(posedge clk_ref);
            #($urandom(seed) % 3999 + 1);
            seed++;
            reg_write = 1'b1;
            reg_addr  = 5'h01;
            reg_wdata = word;
            #($urandom(seed) % 2999 + 1);
            seed++;
            reg_toggle = !reg_toggle;
            repeat (3) @(posedge clk_ref);
            #($urandom(seed) % 3900 + 1);
            seed++;
            check($sformatf("FCW write %0d", n), int'(dut.fcw), int'(word));
            reg_addr  = 5'(seed);
            reg_wdata = 16'(seed * 7919);
            reg_write = seed[0];
        end
        fcw_watch = 1'b0;
        check("FCW held only written words", fcw_bad, 0);
        write_reg(5'h01, 16'd18);

        $display("== SLEEP synchroniser at 40 offsets");
        for (int n = 0; n < 40; n++) begin
            @(posedge clk_ref);
            offset = (n == 0) ? 1 : (n == 1) ? 3999 : $urandom(seed) % 3999 + 1;
            seed++;
            #(offset);
            sleep = !sleep;
            edges = 0;
            while (dco_en == sleep && edges < 6) begin
                @(posedge clk_ref);
                #1;
                edges++;
                if (dco_en == sleep) begin
                    fine_held     = fine_pins;
                    band_held     = band_pins;
                    integral_held = dut.integral;
                end
            end
            check($sformatf("DCO_EN follows SLEEP at offset %0d ps on the third edge", offset), edges, 3);
            if (sleep) begin
                repeat (3) @(posedge clk_ref);
                #1;
                check("codes frozen while parked",
                      int'(fine_pins == fine_held && band_pins == band_held && dut.integral == integral_held), 1);
                check("parked state", int'(dut.state), 0);
            end
            repeat (6) @(posedge clk_ref);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "reg_test failed");
        $finish;
    end
    /* verilator lint_on ZERODLY */

endmodule
