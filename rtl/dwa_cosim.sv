// ============================================================================
// dwa_cosim.sv    one-vector wrapper of dwa for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [0:8] inputs,
    output logic [0:9] outputs
);

    // Vector layout
    // d_cosim connects the first node of a bracketed list to the leftmost bit,
    // so both vectors count upward from the left and index i is the i-th node:
    // inputs  = clk rst_n thermo[0] ... thermo[6]
    // outputs = sel[0] ... sel[6] code[0] code[1] code[2]
    logic [6:0] sel;
    logic [2:0] code;

    dwa core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .thermo ({inputs[8], inputs[7], inputs[6], inputs[5], inputs[4], inputs[3], inputs[2]}),
        .sel    (sel),
        .code   (code)
    );

    assign outputs = {sel[0], sel[1], sel[2], sel[3], sel[4], sel[5], sel[6], code[0], code[1], code[2]};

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
