// Reset test of the search logic: no output is unknown from the first clock after reset to DONE.
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 10000.0;
    localparam int CASES = 200;
    localparam int WAIT_LIMIT = 14;  // periods before a search is given up

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'bx;
    logic [6:0] code;
    logic done;

    segnull_sar dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .done(done));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    integer draw_seed = 11;

    function automatic real uniform();
        return $itor($random(draw_seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    // COMPARATOR STAND-IN
    // The latch holds no decision before its first rising edge, so CMP stays x until then. After that
    // it is a random decision on every rising edge, which drives the search along every path.
    bit first_reset_seen = 1'b0;

    always @(posedge clk)
        if (first_reset_seen) cmp <= uniform() < 0.5;

    // CHECKS
    // Checking starts at the first clock edge after RST_N is asserted and runs through DONE.
    bit armed = 1'b0, checking = 1'b0;
    int unknowns = 0, samples = 0;

    task automatic check();
        samples++;
        for (int k = 0; k < 7; k++)
            if (code[k] !== 1'b0 && code[k] !== 1'b1) unknowns++;
        if (done !== 1'b0 && done !== 1'b1) unknowns++;
    endtask

    always @(clk) begin
        if (armed) checking = 1'b1;
        if (checking) check();
    end

    always @(code, done)
        if (checking) check();

    // CASES
    realtime release_time;
    int searches = 0;

    task automatic random_wait(input real span_ns);
        #($rtoi(uniform() * span_ns * 1000.0) / 1000.0);
        if ($realtime - $floor($realtime / (PERIOD_NS / 2.0)) * (PERIOD_NS / 2.0) < 0.0005) #0.001;
    endtask

    task automatic search(input bit reset_again);
        rst_n = 1'b0;
        first_reset_seen = 1'b1;
        armed = 1'b1;
        random_wait(2.0 * PERIOD_NS);
        rst_n = 1'b1;
        release_time = $realtime;

        if (reset_again) begin
            random_wait(9.0 * PERIOD_NS);
            rst_n = 1'b0;
            random_wait(PERIOD_NS);
            rst_n = 1'b1;
            release_time = $realtime;
        end

        while (done !== 1'b1 && $realtime - release_time < WAIT_LIMIT * PERIOD_NS)
            @(negedge clk);
        if (done !== 1'b1)
            $fatal(1, "reset_tb: no DONE within %0d periods of the release", WAIT_LIMIT);
        searches++;
        @(negedge clk);
    endtask

    initial begin
        // power up with the flops unknown, then reset at a random moment
        random_wait(3.0 * PERIOD_NS);

        for (int index = 0; index < CASES; index++) begin
            search(index % 2);
            armed = 1'b0;
            checking = 1'b0;
            random_wait(PERIOD_NS);
        end

        if (searches != CASES || samples == 0)
            $fatal(1, "reset_tb: %0d searches and %0d samples", searches, samples);
        $display("searches = %0d", searches);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
