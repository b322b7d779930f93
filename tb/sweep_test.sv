// Cold lock over control words and tap delays on the behavioural plant

`timescale 1ps/1fs

module sweep_test;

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

    int failures = 0;
    int cases = 0;

    pll_ctrl dut (.clk_ref, .rst_n, .sleep, .reg_toggle, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
                  .tdc_q, .cnt_q, .dco_en, .band_pins, .fine_pins);

    dco_plant plant (.fref(clk_ref), .dco_en, .fine_pins, .band_pins, .tdc_q, .cnt_q);

    `include "bus_tasks.svh"

    // Calibrate from reset at one word, tap delay and band offset, and lock within 2 us
    task automatic cold_case(input int fcw, input real tap_ps, input real offset_hz);
        int  cycles;
        real alpha_expected;
        real alpha_error;
        bit  ok;

        @(negedge clk_ref);
        sleep = 1'b1;
        plant.tap_ps    = tap_ps;
        plant.retime_ps = 6.25 * tap_ps;
        plant.f0_hz     = 4.421e9 + offset_hz;
        apply_reset();
        write_reg(5'h09, 16'd25);
        write_reg(5'h01, 16'(fcw));
        @(negedge clk_ref);
        sleep = 1'b0;
        cycles = 0;
        while (!dut.locked && cycles < 500) begin
            @(posedge clk_ref);
            #2;
            cycles++;
        end
        alpha_expected = 32768.0 * tap_ps * fcw * 250.0e6 * 1.0e-12;
        alpha_error    = (real'(dut.alpha_n) - alpha_expected) / alpha_expected * 100.0;
        ok = dut.locked && alpha_error < 3.0 && alpha_error > -3.0;
        cases++;
        if (!ok) failures++;
        $display("%s FCW %0d, taps %4.1f ps, offset %6.1f MHz: lock after %3d cycles, band %3d, alpha_N error %5.2f %%, REPLACED %0d",
                 ok ? "ok  " : "FAIL", fcw, tap_ps, offset_hz * 1.0e-6, cycles, dut.band_word, alpha_error,
                 dut.replaced);
    endtask

    initial begin
        static real taps[3] = '{5.0, 8.0, 14.0};
        static real offsets[3] = '{0.0, 13.0e6, -7.0e6};

        foreach (taps[t])
            for (int fcw = 12; fcw <= 18; fcw++)
                foreach (offsets[o])
                    cold_case(fcw, taps[t], offsets[o]);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sweep_test failed");
        $finish;
    end

endmodule
