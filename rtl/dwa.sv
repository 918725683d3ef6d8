// ============================================================================
// dwa.sv    data weighted averaging of the seven DAC units
// ============================================================================

`timescale 1ns / 1ps

module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       p2,
    input  logic [6:0] thermo,
    output logic [6:0] up,
    output logic [6:0] up_n,
    output logic [6:0] down,
    output logic [6:0] down_n,
    output logic [2:0] code
);

    // Reset synchronizer
    // Assertion is asynchronous. Release waits for two clock edges so that the
    // pointer never leaves reset on an edge that the bridge may still be
    // resolving.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Ones count
    always_comb begin
        code = 3'd0;
        for (int i = 0; i < 7; i++)
            code = code + {2'b00, thermo[i]};
    end

    // Pointer register, modulo 7
    logic [2:0] pointer;
    logic [3:0] pointer_sum;

    assign pointer_sum = {1'b0, pointer} + {1'b0, code};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            pointer <= 3'd0;
        else if (pointer_sum >= 4'd7)
            pointer <= 3'(pointer_sum - 4'd7);
        else
            pointer <= pointer_sum[2:0];
    end

    // Rotation of the thermometer code
    // Unit i is selected when it lies fewer than code places after the pointer.
    logic [6:0] sel;

    always_comb begin
        for (int i = 0; i < 7; i++) begin
            logic [3:0] offset;
            offset = (4'(i) >= {1'b0, pointer}) ? 4'(i) - {1'b0, pointer}
                                                : 4'(i) + 4'd7 - {1'b0, pointer};
            sel[i] = (offset < {1'b0, code});
        end
    end

    // Reference switch drive
    // A selected unit goes to +VREF and the others to -VREF, only while P2
    // is high, because the bottom plates sample the input in P1. The
    // selection settles before P2 rises, so the drive lines switch with P2
    // alone.
    assign up     = sel & {7{p2}};
    assign down   = ~sel & {7{p2}};
    assign up_n   = ~up;
    assign down_n = ~down;

endmodule
