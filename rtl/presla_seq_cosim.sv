// Single-vector wrapper of the sequencer for the ngspice d_cosim model.

`timescale 1ns / 1ps

// The shim hands the first d_cosim node of a vector to its most significant
// bit, so the instance lists its nodes as [gain en rst_n clk] and
// [gain_sel ready clamp bias_en].
module presla_seq_cosim (
    input  logic [3:0] inputs,
    output logic [3:0] outputs
);

    presla_seq core (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .en       (inputs[2]),
        .gain     (inputs[3]),
        .bias_en  (outputs[0]),
        .clamp    (outputs[1]),
        .ready    (outputs[2]),
        .gain_sel (outputs[3])
    );

endmodule
