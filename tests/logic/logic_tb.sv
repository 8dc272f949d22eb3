// Self-checking testbench of the search logic around the channel model.
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 10000.0;
    localparam real GRID_TOP_A = 60.0e-9;
    localparam real GRID_STEP_A = 0.05e-9;
    localparam int RANDOM_CASES = 300;
    localparam int RESET_AGAIN_CASES = 100;
    localparam int RESET_PERIODS = 3;
    localparam int CLOCK_LIMIT = 11;
    localparam int WAIT_LIMIT = 14;  // periods before a search is given up
    localparam int SHOWN = 20;       // misses printed in full

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp, done;
    logic [6:0] code;

    segnull_channel channel (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // RANDOM DRAWS
    integer draw_seed = 7;

    function automatic real uniform();
        return $itor($random(draw_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    // A release that lands exactly on a clock edge races the edge in the simulator, so it is moved by 1 ps.
    task automatic random_wait(input real span_ns);
        #($rtoi(uniform() * span_ns * 1000.0) / 1000.0);
        if ($realtime - $floor($realtime / (PERIOD_NS / 2.0)) * (PERIOD_NS / 2.0) < 0.0005) #0.001;
    endtask

    // MONITORS
    realtime done_time, release_time;
    bit watching = 1'b0;
    int code_changes, done_drops;

    always @(posedge done) done_time = $realtime;

    always @(code)
        if (watching) code_changes++;

    always @(negedge done)
        if (watching) done_drops++;

    // ALLOWANCE
    // During the search the comparator sees VOUT - VCM = vos_v - Rf*(r - half_a) and trips at
    // cmp_thr_v, so the offsets move the final residual r by (vos_v - cmp_thr_v)/Rf; irf0_a is part
    // of what the search cancels and adds nothing. Without offsets r ends between -(step - half_a)
    // and half_a, step being the largest one-code step of the DAC. Noise is allowed 4 sigma at the
    // last decision, and settling the last one-code step, which has half a period to decay.
    real bit_a [0:6];
    real full_scale_a, largest_step_a, quantisation_a, offset_a, noise_a, settling_a, allowance_a;

    function automatic real dac_a(input int value);
        real total = 0.0;
        for (int k = 0; k < 7; k++)
            if (value[k]) total += bit_a[k];
        return total;
    endfunction

    task automatic derive_allowance();
        for (int k = 0; k < 7; k++) bit_a[k] = channel.bit_a[k];
        full_scale_a = dac_a(127);
        largest_step_a = 0.0;
        for (int value = 0; value < 127; value++)
            if (dac_a(value + 1) - dac_a(value) > largest_step_a) largest_step_a = dac_a(value + 1) - dac_a(value);
        quantisation_a = channel.half_a > largest_step_a - channel.half_a ? channel.half_a : largest_step_a - channel.half_a;
        offset_a = (channel.vos_v - channel.cmp_thr_v) / channel.rf_ohm;
        if (offset_a < 0.0) offset_a = -offset_a;
        noise_a = 4.0 * channel.cmp_noise_v / channel.rf_ohm;
        settling_a = largest_step_a * $exp(-3.14159265358979 * channel.bw_hz * PERIOD_NS * 1.0e-9);
        allowance_a = quantisation_a + offset_a + noise_a + settling_a;
    endtask

    // The search cancels the pore current plus irf0_a, which must lie within the DAC's range.
    function automatic bit in_range(input real baseline);
        real cancelled = baseline * (0.1 - channel.vos_v) / 0.1 + channel.irf0_a;
        return cancelled >= 0.0 && cancelled <= full_scale_a;
    endfunction

    // CASES
    int cases = 0, failures = 0, skipped = 0, worst_clocks = 0;
    real worst_residual = 0.0;

    task automatic miss(input string what, input real baseline);
        failures++;
        if (failures <= SHOWN)
            $display("miss: %s at %.4f nA, code %0d, done %b", what, baseline * 1.0e9, code, done);
    endtask

    task automatic run_case(input real baseline, input bit reset_again);
        int clocks, samples;
        real residual;

        cases++;
        watching = 1'b0;
        rst_n = 1'b0;
        channel.baseline_a = baseline;
        repeat (RESET_PERIODS) @(posedge clk);
        random_wait(PERIOD_NS);
        if (code !== 7'd64 || done !== 1'b0) miss("reset state", baseline);
        rst_n = 1'b1;
        release_time = $realtime;

        // reset once more in the middle of the search
        if (reset_again) begin
            #(PERIOD_NS / 5.0);
            random_wait(9.0 * PERIOD_NS);
            if (done !== 1'b0) miss("DONE before the second reset", baseline);
            rst_n = 1'b0;
            #1;
            if (code !== 7'd64 || done !== 1'b0) miss("second reset state", baseline);
            random_wait(2.0 * PERIOD_NS);
            rst_n = 1'b1;
            release_time = $realtime;
        end

        while (done !== 1'b1 && $realtime - release_time < WAIT_LIMIT * PERIOD_NS)
            @(negedge clk);
        if (done !== 1'b1) begin
            miss("no DONE", baseline);
            return;
        end
        clocks = $rtoi($ceil((done_time - release_time) / PERIOD_NS - 1.0e-6));
        if (clocks > worst_clocks) worst_clocks = clocks;
        if (done_time - release_time > CLOCK_LIMIT * PERIOD_NS) miss("DONE late", baseline);

        // hold and residual
        code_changes = 0;
        done_drops = 0;
        watching = 1'b1;
        #(2.0 * PERIOD_NS);
        residual = 0.0;
        samples = 0;
        repeat (20) begin
            #(PERIOD_NS / 20.0);
            residual += channel.residual_a;
            samples++;
        end
        residual = residual / samples;
        watching = 1'b0;
        if (code_changes != 0 || done_drops != 0) miss("code moved after DONE", baseline);
        if (residual > allowance_a || residual < -allowance_a) miss($sformatf("residual %.4f nA", residual * 1.0e9), baseline);
        if (residual > worst_residual || -residual > worst_residual) worst_residual = residual < 0.0 ? -residual : residual;
    endtask

    real baseline;

    initial begin
        wait (channel.ready);
        derive_allowance();
        $display("allowance_na = %.4f (quantisation %.4f, offsets %.4f, noise %.4f, settling %.4f)", allowance_a * 1.0e9,
                 quantisation_a * 1.0e9, offset_a * 1.0e9, noise_a * 1.0e9, settling_a * 1.0e9);

        // fine grid
        for (int index = 0; index * GRID_STEP_A <= GRID_TOP_A + 1.0e-15; index++) begin
            if (in_range(index * GRID_STEP_A)) run_case(index * GRID_STEP_A, 1'b0);
            else skipped++;
        end

        // random baselines over the DAC's range
        for (int index = 0; index < RANDOM_CASES; index++) begin
            baseline = uniform() * full_scale_a;
            if (in_range(baseline)) run_case(baseline, 1'b0);
            else skipped++;
        end

        // reset again in the middle of a search
        for (int index = 0; index < RESET_AGAIN_CASES; index++) begin
            baseline = uniform() * (full_scale_a < GRID_TOP_A ? full_scale_a : GRID_TOP_A);
            if (in_range(baseline)) run_case(baseline, 1'b1);
            else skipped++;
        end

        $display("cases = %0d", cases);
        $display("skipped = %0d", skipped);
        $display("worst_clocks = %0d", worst_clocks);
        $display("worst_residual_na = %.4f", worst_residual * 1.0e9);
        if (cases == 0) failures++;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
