// Start-up amplitude search for the VCO tail DAC. After reset the code sits at 32, the first
// trial, for STARTUP clocks while the core builds up its swing. We then try bits 5 down to 0,
// give the analog loop SETTLE clocks per trial, raise STROBE for one clock and read CMP at the
// edge that ends STROBE, keeping the bit when CMP is 0. The kept bits are the largest code below
// the target, so one clock later we finish on that plus one, or on 63 with MISS when nothing
// reaches it, and DONE rises with the code held until the next reset. DETEN keeps the peak
// detector on from the first clock after the synchroniser until the clock that raises DONE.

`timescale 1ns / 1ps

module sar_cal #(
    // 300 ns at 50 MHz, counted after the reset synchroniser, so RST_N may rise as soon as the
    // supplies and references are up. At slow the bias tree and the core take about 300 ns from
    // valid supplies to a full swing at code 32 (startup's powerup_ns).
    parameter int STARTUP = 15,
    // 140 ns at 50 MHz. DETP is within 3 mV of its final value 74 ns after the search's first
    // step at slow (32 to 48, trial_settle), but the swing then creeps by about 1% for some
    // hundreds of nanoseconds, and 6 clocks flipped a decision at slow that 7 keeps.
    parameter int SETTLE = 7
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [5:0] CODE,
    output logic       STROBE,
    output logic       DONE,
    output logic       MISS,
    output logic       DETEN
);

    localparam int DELAY_WIDTH = (STARTUP > 0) ? $clog2(STARTUP + 1) : 1;
    localparam int COUNT_WIDTH = (SETTLE > 1) ? $clog2(SETTLE) : 1;

    logic                   reset_meta;
    logic                   reset_sync_n;
    logic [DELAY_WIDTH-1:0] delay;
    logic [5:0]             trial;
    logic [COUNT_WIDTH-1:0] count;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // start-up delay
    always_ff @(posedge CLK or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            delay <= DELAY_WIDTH'(STARTUP);
        end else if (delay != '0) begin
            delay <= delay - 1'b1;
        end
    end

    // search
    always_ff @(posedge CLK or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            CODE   <= 6'b100000;
            trial  <= 6'b100000;
            count  <= '0;
            STROBE <= 1'b0;
            DONE   <= 1'b0;
            MISS   <= 1'b0;
        end else if (delay == '0 && !DONE) begin
            if (trial == 6'd0) begin
                // The +1 is taken from registered bits, one clock after the last decision, so
                // CMP only ever reaches the trial bit and a late comparator cannot tear the code.
                CODE <= (CODE == 6'd63) ? 6'd63 : CODE + 6'd1;
                MISS <= (CODE == 6'd63);
                DONE <= 1'b1;
            end else if (STROBE) begin
                STROBE <= 1'b0;
                count  <= '0;
                trial  <= trial >> 1;
                CODE   <= (CMP ? (CODE & ~trial) : CODE) | (trial >> 1);
            end else if (count == COUNT_WIDTH'(SETTLE - 1)) begin
                STROBE <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    // detector enable
    always_ff @(posedge CLK or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            DETEN <= 1'b0;
        end else begin
            // This is the condition on which the search raises DONE, so both change on one edge.
            DETEN <= !DONE && !(delay == '0 && trial == 6'd0);
        end
    end

endmodule
