// sar_cal with its pins packed into one input and one output vector for d_cosim

`timescale 1ns / 1ps

module sar_cal_cosim (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    sar_cal search (
        .CLK   (inputs[2]),
        .RST_N (inputs[1]),
        .CMP   (inputs[0]),
        .CODE  (outputs[9:4]),
        .STROBE(outputs[3]),
        .DONE  (outputs[2]),
        .MISS  (outputs[1]),
        .DETEN (outputs[0])
    );

endmodule
