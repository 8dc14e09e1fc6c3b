// sar_cal with its pins packed into one input and one output vector for d_cosim

`timescale 1ns / 1ps

module sar_cal_cosim (
    input  logic [2:0] inputs,
    output logic [8:0] outputs
);

    sar_cal #(.SETTLE(7)) search (
        .CLK   (inputs[2]),
        .RST_N (inputs[1]),
        .CMP   (inputs[0]),
        .CODE  (outputs[8:3]),
        .STROBE(outputs[2]),
        .DONE  (outputs[1]),
        .MISS  (outputs[0])
    );

endmodule
