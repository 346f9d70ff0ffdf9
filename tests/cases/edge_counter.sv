// =============================================================================
// edge_counter.sv  rising edges of one input, for the bridge test
// =============================================================================

`timescale 1ns/1ps

module edge_counter (
    input  logic [0:0] inputs,
    output logic [7:0] outputs
);

    logic [7:0] edges = 8'd0;

    always @(posedge inputs[0])
        edges <= edges + 8'd1;

    assign outputs = edges;

endmodule
