// Real-number model of the Segnull channel around the unchanged search logic.
`timescale 1ns / 1ps

module segnull_channel (
    input  logic       clk,
    input  logic       rst_n,
    output logic       cmp,
    output logic [6:0] code,
    output logic       done
);

    localparam real TICK_NS = 500.0;
    localparam real PORE_BIAS_V = 0.1;  // electrode above VCM
    localparam int COUNT = 19;

    // PARAMETERS
    string names [0:COUNT-1] = '{
        "vcm_v", "rs_ohm", "cpore_f", "rf_ohm", "bw_hz", "vos_v", "irf0_a", "vout_min_v", "vout_max_v",
        "bit0_a", "bit1_a", "bit2_a", "bit3_a", "bit4_a", "bit5_a", "bit6_a", "half_a",
        "cmp_thr_v", "cmp_noise_v"
    };
    real values [0:COUNT-1];
    bit  seen [0:COUNT-1];

    real vcm_v, rs_ohm, cpore_f, rf_ohm, bw_hz, vos_v, irf0_a, vout_min_v, vout_max_v;
    real bit_a [0:6];
    real half_a, cmp_thr_v, cmp_noise_v;

    string params_file;
    integer noise_seed = 1;
    bit ready = 1'b0;

    function automatic int name_index(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    task automatic load_parameters();
        integer fd, count, index, line_number;
        string line, name, text, extra;
        real value;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "segnull_channel: no +params=FILE given");
        fd = $fopen(params_file, "r");
        if (fd == 0)
            $fatal(1, "segnull_channel: cannot open %s", params_file);
        foreach (seen[i]) seen[i] = 1'b0;

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            count = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "%s:%0d: expected a name and a value", params_file, line_number);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown name %s", params_file, line_number, name);
            if (seen[index])
                $fatal(1, "%s:%0d: %s given twice", params_file, line_number, name);
            // Trailing characters fill extra, and inf or 1e999 still parse, so both are caught here.
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
                $fatal(1, "%s:%0d: %s is not a number: %s", params_file, line_number, name, text);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(fd);

        foreach (seen[i])
            if (!seen[i]) $fatal(1, "%s: %s is missing", params_file, names[i]);

        vcm_v       = values[0];
        rs_ohm      = values[1];
        cpore_f     = values[2];
        rf_ohm      = values[3];
        bw_hz       = values[4];
        vos_v       = values[5];
        irf0_a      = values[6];
        vout_min_v  = values[7];
        vout_max_v  = values[8];
        for (int k = 0; k < 7; k++) bit_a[k] = values[9 + k];
        half_a      = values[16];
        cmp_thr_v   = values[17];
        cmp_noise_v = values[18];

        if (rs_ohm <= 0.0 || cpore_f <= 0.0 || rf_ohm <= 0.0 || bw_hz <= 0.0)
            $fatal(1, "%s: rs_ohm, cpore_f, rf_ohm and bw_hz must be positive", params_file);
        if (vout_min_v >= vout_max_v)
            $fatal(1, "%s: vout_min_v must lie below vout_max_v", params_file);
        if (cmp_noise_v < 0.0)
            $fatal(1, "%s: cmp_noise_v must not be negative", params_file);
    endtask

    // CHANNEL STATE
    real baseline_a = 0.0;  // pore baseline, set by the testbench
    real residual_a;        // (V_IIN - VOUT)/Rf
    real vout_v;
    real pore_v;            // node between Rs and the pore
    realtime last_update;

    // Inputs applied since the last change, and what they settle to
    real held_baseline_a;
    logic [6:0] held_code;
    logic held_done;
    real iin_v, electrode_v, pore_final_v, tau_pore_s, tau_tia_s, dac_held_a, vout_final_v;

    function automatic real dac_a(input logic [6:0] bits, input logic finished);
        real total = finished ? 0.0 : half_a;
        for (int k = 0; k < 7; k++)
            if (bits[k] === 1'b1) total += bit_a[k];
        return total;
    endfunction

    // Unclipped, so that the pore term of the update stays linear.
    function automatic real tia_target_v(input real pore_node_v);
        return iin_v - rf_ohm * ((electrode_v - pore_node_v) / rs_ohm - dac_held_a + irf0_a);
    endfunction

    // vout_min_v and vout_max_v are the OTA's linear range, where its open-loop gain is within
    // 6 dB of mid-range, not its rails. The transistors go on past them at low gain.
    function automatic real clip(input real value);
        return value < vout_min_v ? vout_min_v : (value > vout_max_v ? vout_max_v : value);
    endfunction

    // A zero baseline is an open pore. Rpore must stay positive, so the baseline stays below 0.1 V/Rs.
    task automatic hold_inputs();
        real r_pore;

        held_baseline_a = baseline_a;
        held_code = code;
        held_done = done;
        if (baseline_a == 0.0)
            r_pore = 1.0e30;
        else if (baseline_a < 0.0 || PORE_BIAS_V / baseline_a <= rs_ohm)
            $fatal(1, "segnull_channel: baseline %g A is outside the pore model", baseline_a);
        else
            r_pore = PORE_BIAS_V / baseline_a - rs_ohm;

        iin_v = vcm_v + vos_v;
        electrode_v = vcm_v + PORE_BIAS_V;
        pore_final_v = (electrode_v * r_pore + iin_v * rs_ohm) / (rs_ohm + r_pore);
        tau_pore_s = cpore_f * rs_ohm * r_pore / (rs_ohm + r_pore);
        tau_tia_s = 1.0 / (2.0 * 3.14159265358979 * bw_hz);
        // Equal poles would divide by zero in the update, so they are split by 0.1%.
        if (tau_pore_s > 0.999 * tau_tia_s && tau_pore_s < 1.001 * tau_tia_s)
            tau_pore_s = 0.999 * tau_tia_s;
        dac_held_a = dac_a(code, done);
        vout_final_v = tia_target_v(pore_final_v);
    endtask

    function automatic bit inputs_changed();
        return baseline_a != held_baseline_a || code !== held_code || done !== held_done;
    endfunction

    // UPDATE
    // Inputs are constant between events (clock edges, code, DONE and baseline changes), and the pore
    // pole feeding the TIA pole is solved exactly over each step. The output is clipped at the end of
    // each step, and a 500 ns tick bounds the step so that the rails and residual_a stay current.
    task automatic update();
        real dt_s, pore_decay, tia_decay, pore_step_v, kick_v;

        dt_s = ($realtime - last_update) * 1.0e-9;
        last_update = $realtime;
        pore_decay = $exp(-dt_s / tau_pore_s);
        tia_decay = $exp(-dt_s / tau_tia_s);

        pore_step_v = pore_v - pore_final_v;
        kick_v = rf_ohm * pore_step_v / rs_ohm * tau_pore_s / (tau_pore_s - tau_tia_s);
        vout_v = clip(vout_final_v + (vout_v - vout_final_v) * tia_decay + kick_v * (pore_decay - tia_decay));
        pore_v = pore_final_v + pore_step_v * pore_decay;
        residual_a = (iin_v - vout_v) / rf_ohm;
    endtask

    // Start settled on whatever baseline and code are applied at time zero.
    initial begin
        void'($value$plusargs("seed=%d", noise_seed));
        load_parameters();
        hold_inputs();
        pore_v = pore_final_v;
        vout_v = clip(vout_final_v);
        residual_a = (iin_v - vout_v) / rf_ohm;
        last_update = $realtime;
        ready = 1'b1;
        forever begin
            #(TICK_NS);
            update();
            if (inputs_changed()) hold_inputs();
        end
    end

    // The tick also catches a change made at time zero before this block waits for it.
    always @(code, done, baseline_a) begin
        if (ready && inputs_changed()) begin
            update();
            hold_inputs();
        end
    end

    // COMPARATOR
    // CMP is held until the next rising edge, as the SR latch holds it through the low phase.
    real noise_v;
    real edge_vout_v;  // VOUT at the last rising edge, for the decision trace

    initial cmp = 1'b0;

    always @(posedge clk) begin
        if (ready) begin
            update();
            edge_vout_v = vout_v;
            noise_v = cmp_noise_v * $itor($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
            cmp <= (vout_v - vcm_v) > cmp_thr_v + noise_v;
        end
    end

    // SEARCH LOGIC
    segnull_sar search (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .code(code),
        .done(done)
    );

endmodule
