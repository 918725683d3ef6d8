// ============================================================================
// dwa_cosim.sv    one-vector wrapper of dwa for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [0:9]  inputs,
    output logic [0:30] outputs
);

    // Vector layout
    // d_cosim connects the first node of a bracketed list to the leftmost bit,
    // so both vectors count upward from the left and index i is the i-th node:
    // inputs  = clk rst_n thermo[0] ... thermo[6] p2
    // outputs = up[0..6] up_n[0..6] down[0..6] down_n[0..6] code[0..2]
    logic [6:0] thermo;
    logic [6:0] up, up_n, down, down_n;
    logic [2:0] code;

    always_comb
        for (int i = 0; i < 7; i++)
            thermo[i] = inputs[2 + i];

    dwa core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .p2     (inputs[9]),
        .thermo (thermo),
        .up     (up),
        .up_n   (up_n),
        .down   (down),
        .down_n (down_n),
        .code   (code)
    );

    always_comb begin
        for (int i = 0; i < 7; i++) begin
            outputs[i]      = up[i];
            outputs[7 + i]  = up_n[i];
            outputs[14 + i] = down[i];
            outputs[21 + i] = down_n[i];
        end
        for (int i = 0; i < 3; i++)
            outputs[28 + i] = code[i];
    end

`ifdef DWA_TRACE
    // Input trace
    // The diagnostic image writes every input change at the time the logic
    // receives it, so that edges can be matched with the analog LCLK. A file
    // of its own keeps the lines apart from the shim's messages on stdout.
    integer trace;

    initial trace = $fopen("dwa_trace.txt", "w");

    always @(inputs) begin
        $fdisplay(trace, "dwa_input %0.4f %b", $realtime, inputs);
        $fflush(trace);
    end
`endif

endmodule
