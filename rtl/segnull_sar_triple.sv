// Three independent searches under one clock and reset, for the channel testbench's single co-simulation.
`timescale 1ns / 1ps

module segnull_sar_triple (
    input  logic [4:0]  in,    // clk, rst_n, cmp[2:0]
    output logic [23:0] out    // {done, code[6:0]} for each channel, channel 2 first
);

    genvar channel;
    generate
        for (channel = 0; channel < 3; channel++) begin : search
            segnull_sar sar (
                .clk  (in[4]),
                .rst_n(in[3]),
                .cmp  (in[channel]),
                .code (out[8*channel +: 7]),
                .done (out[8*channel + 7])
            );
        end
    endgenerate

endmodule
