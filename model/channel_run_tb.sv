// Runs the channel model once for each baseline listed in the +baselines file.
`timescale 1ns / 1ps

module channel_run_tb;

    localparam real PERIOD_NS = 10000.0;
    localparam real STEP_NS = 50.0;
    localparam int RESET_PERIODS = 4;
    localparam real RELEASE_DELAY_NS = 2000.0;  // after a falling edge, as in the channel testbench
    localparam int CLOCK_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp, done;
    logic [6:0] code;

    segnull_channel channel (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    realtime done_time;

    always @(posedge done) done_time = $realtime;

    // CASES
    string baselines_file, line;
    integer fd, cases, clocks, samples;
    real baseline, residual_sum;
    realtime release_time;

    // DECISION TRACE
    // With +trace, each rising edge from the release until DONE prints VOUT - VCM at the edge and
    // the code three quarters of a period later, once the falling edge has moved it.
    bit trace = 1'b0;
    realtime edge_time;
    real edge_level;
    integer edge_case;

    initial trace = $test$plusargs("trace");

    always @(posedge clk)
        if (trace && rst_n && !done) begin
            edge_time = $realtime;
            edge_case = cases;
            #1;
            edge_level = channel.edge_vout_v - channel.vcm_v;
            #(0.75 * PERIOD_NS - 1.0);
            $display("edge %0d %.3f %.9e %0d", edge_case, edge_time - release_time, edge_level, code);
        end

    initial begin
        if (!$value$plusargs("baselines=%s", baselines_file))
            $fatal(1, "channel_run_tb: no +baselines=FILE given");
        fd = $fopen(baselines_file, "r");
        if (fd == 0)
            $fatal(1, "channel_run_tb: cannot open %s", baselines_file);

        cases = 0;
        while ($fgets(line, fd) > 0) begin
            if ($sscanf(line, "%f", baseline) != 1)
                $fatal(1, "channel_run_tb: unreadable baseline line %0d", cases + 1);

            // reset and settle
            rst_n = 1'b0;
            channel.baseline_a = baseline;
            repeat (RESET_PERIODS) @(negedge clk);
            #(RELEASE_DELAY_NS);
            rst_n = 1'b1;
            release_time = $realtime;

            // search
            while (!done && $realtime - release_time < CLOCK_LIMIT * PERIOD_NS)
                @(negedge clk);

            if (!done) begin
                $display("case %0d baseline_a %.6e no_done", cases, baseline);
            end else begin
                clocks = $rtoi($ceil((done_time - release_time) / PERIOD_NS - 1.0e-6));
                #(2.0 * PERIOD_NS);

                // residual over one period
                residual_sum = 0.0;
                samples = 0;
                repeat ($rtoi(PERIOD_NS / STEP_NS)) begin
                    #(STEP_NS);
                    residual_sum += channel.residual_a;
                    samples++;
                end
                $display("case %0d baseline_a %.6e code %0d clocks %0d residual_a %.6e",
                         cases, baseline, code, clocks, residual_sum / samples);
            end
            cases++;
        end
        $fclose(fd);

        $display("cases = %0d", cases);
        $finish(0);
    end

endmodule
