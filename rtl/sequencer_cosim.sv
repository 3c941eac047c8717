// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector because d_cosim maps
// its bit lists onto the ports by position, most significant bit first.
module sequencer_cosim (
    input  logic [2:0] inputs,
    output logic [5:0] outputs
);

    sequencer core (
        .clk        (inputs[2]),
        .rst_n      (inputs[1]),
        .line_start (inputs[0]),
        .pixel_reset(outputs[5]),
        .sr         (outputs[4]),
        .ss         (outputs[3]),
        .orst       (outputs[2]),
        .amp        (outputs[1]),
        .out_valid  (outputs[0])
    );

endmodule
