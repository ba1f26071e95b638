// =============================================================================
// sequencer_cosim.sv     Vector wrapper of the sequencer for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

    sequencer core (
        .clk       (inputs[0]),
        .en        (inputs[1]),
        .supply_ok (inputs[2]),
        .bias_ok   (inputs[3]),
        .dec       (inputs[4]),
        .preset    (outputs[0]),
        .coarse    (outputs[1]),
        .fine      (outputs[2]),
        .step      (outputs[3]),
        .ready     (outputs[4]),
        .data      (outputs[5])
    );

endmodule
