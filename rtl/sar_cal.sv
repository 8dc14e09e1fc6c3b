// Start-up amplitude search for the VCO tail DAC. After reset it tries CODE bits 5 down to 0,
// giving the analog loop SETTLE clocks per trial before a one-clock STROBE, and keeps a bit
// when CMP reads 0 at the edge that ends STROBE. The kept bits are the largest code below the
// target, so we finish on that plus one and saturate at 63 with MISS when nothing reaches it.

`timescale 1ns / 1ps

module sar_cal #(
    parameter int SETTLE = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [5:0] CODE,
    output logic       STROBE,
    output logic       DONE,
    output logic       MISS
);

    localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

    logic                   reset_meta;
    logic                   reset_n;
    logic [5:0]             trial;
    logic [COUNT_WIDTH-1:0] count;
    logic [5:0]             kept;

    // reset synchronizer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // The trial bit is dropped from CODE when the comparator says the target is reached.
    assign kept = CMP ? (CODE & ~trial) : CODE;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE   <= 6'b100000;
            trial  <= 6'b100000;
            count  <= '0;
            STROBE <= 1'b0;
            DONE   <= 1'b0;
            MISS   <= 1'b0;
        end else if (DONE) begin
            STROBE <= 1'b0;
        end else if (STROBE) begin
            STROBE <= 1'b0;
            count  <= '0;
            trial  <= trial >> 1;

            if (trial[0]) begin
                CODE <= (kept == 6'd63) ? 6'd63 : kept + 6'd1;
                MISS <= (kept == 6'd63);
                DONE <= 1'b1;
            end else begin
                CODE <= kept | (trial >> 1);
            end
        end else if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            STROBE <= 1'b1;
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
