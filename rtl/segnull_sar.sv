// Successive-approximation search that finds the pore baseline code after reset.
`timescale 1ns / 1ps

module segnull_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,    // high when the DAC sinks more than the pore supplies
    output logic [6:0] code,
    output logic       done
);

    localparam logic [6:0] RESET_CODE = 7'd64;
    localparam logic [3:0] LAST_DECISION = 4'd8;

    // RESET RELEASE SYNCHRONISER
    logic rst_meta_n, rst_sync_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // STEP TABLE
    // The repeated 4 and 1 give the early decisions room to be wrong while the TIA settles.
    function automatic logic [6:0] step_size(input logic [3:0] index);
        case (index)
            4'd0:    step_size = 7'd32;
            4'd1:    step_size = 7'd16;
            4'd2:    step_size = 7'd8;
            4'd3:    step_size = 7'd4;
            4'd4:    step_size = 7'd4;
            4'd5:    step_size = 7'd2;
            4'd6:    step_size = 7'd1;
            default: step_size = 7'd1;
        endcase
    endfunction

    // SEARCH
    logic [3:0] decision;
    logic [7:0] raised, lowered;

    always_comb begin
        raised  = {1'b0, code} + {1'b0, step_size(decision)};
        lowered = {1'b0, code} - {1'b0, step_size(decision)};
    end

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code     <= RESET_CODE;
            decision <= 4'd0;
            done     <= 1'b0;
        end else if (!done) begin
            if (decision != LAST_DECISION) begin
                if (cmp)
                    code <= lowered[7] ? 7'd0 : lowered[6:0];
                else
                    code <= raised[7] ? 7'd127 : raised[6:0];
                decision <= decision + 4'd1;
            end else begin
                // Last decision only adds: the half-LSB unit leaves with DONE.
                if (!cmp && code != 7'd127)
                    code <= code + 7'd1;
                done <= 1'b1;
            end
        end
    end

endmodule
