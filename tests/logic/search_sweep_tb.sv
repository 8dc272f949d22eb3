// Sweeps the baseline over the whole DAC range through a first-order TIA lag and checks the search.
`timescale 1ns / 1ps

module search_sweep_tb;

    localparam real PERIOD_NS = 10000.0;
    localparam real TAU_NS = 2300.0;
    localparam real TARGET_STEP = 0.05;
    localparam real RESIDUAL_LIMIT = 0.65;  // LSB, final step plus settling
    localparam int CLOCK_LIMIT = 11;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp = 1'b0;
    logic [6:0] code;
    logic done;

    segnull_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    // TIA MODEL
    // out follows the DAC current minus the pore current, in LSB, with the TIA's time constant.
    real target, out, half_period_decay;
    bit reached [0:127];

    function automatic real dac_lsb();
        return $itor(code) + (done ? 0.0 : 0.5);
    endfunction

    task automatic half_period();
        out = dac_lsb() - target + (out - (dac_lsb() - target)) * half_period_decay;
    endtask

    // SWEEP
    int failures = 0, checks = 0, codes_reached = 0, clocks, worst_clocks = 0;
    real residual, worst_residual = 0.0;

    initial begin
        half_period_decay = $exp(-PERIOD_NS / 2.0 / TAU_NS);
        foreach (reached[i]) reached[i] = 1'b0;

        for (int step = 0; step * TARGET_STEP < 127.5; step++) begin
            target = step * TARGET_STEP;
            rst_n = 1'b0;
            #(PERIOD_NS / 4.0);
            out = dac_lsb() - target;
            #(PERIOD_NS / 4.0);
            rst_n = 1'b1;

            clocks = 0;
            while (!done && clocks < CLOCK_LIMIT + 2) begin
                #(PERIOD_NS / 2.0) clk = 1'b1;
                half_period();
                cmp = out > 0.0;
                #(PERIOD_NS / 2.0) clk = 1'b0;
                half_period();
                clocks++;
                #1;
            end

            residual = target - $itor(code);
            checks++;
            if (!done || clocks > CLOCK_LIMIT || residual > RESIDUAL_LIMIT || residual < -RESIDUAL_LIMIT) begin
                failures++;
                if (failures <= 10)
                    $display("miss: target %0.2f LSB, code %0d, done %0b after %0d clocks", target, code, done, clocks);
            end
            if (residual > worst_residual) worst_residual = residual;
            if (-residual > worst_residual) worst_residual = -residual;
            if (clocks > worst_clocks) worst_clocks = clocks;
            reached[code] = 1'b1;
        end

        foreach (reached[i]) codes_reached += reached[i];
        if (codes_reached != 128) failures++;
        $display("targets = %0d", checks);
        $display("codes_reached = %0d", codes_reached);
        $display("worst_residual_lsb = %0.3f", worst_residual);
        $display("worst_clocks = %0d", worst_clocks);
        $display("%0d passed, %0d failed", checks + 1 - failures, failures);
        $finish;
    end

endmodule
