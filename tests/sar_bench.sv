// Self-checking testbench for sar_cal against a swing-versus-code curve

`timescale 1ns / 1ps

module sar_bench;

    localparam int SETTLE = 8;
    localparam int PERIOD_NS = 20;
    localparam int SEARCH_CLOCKS = 2 + 6 * (SETTLE + 1);

    // swing curve in microvolts, 9 mV a code above a 60 mV start
    localparam int SWING_START_UV = 60000;
    localparam int SWING_STEP_UV = 9000;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CMP = 1'b0;
    logic [5:0] CODE;
    logic       STROBE;
    logic       DONE;
    logic       MISS;

    int failures = 0;
    int reset_unknowns = 0;
    logic checking_unknowns = 1'b0;

    // comparator mode: 0 follows the curve, 1 holds CMP at 0, 2 holds CMP at 1
    int mode = 0;
    int target_uv = 0;

    int strobes = 0;
    int strobe_width = 0;
    int stable_clocks = 0;
    logic [5:0] previous_code;
    logic [5:0] trials [6];

    sar_cal #(.SETTLE(SETTLE)) dut (
        .CLK(CLK), .RST_N(RST_N), .CMP(CMP),
        .CODE(CODE), .STROBE(STROBE), .DONE(DONE), .MISS(MISS)
    );

    always #(PERIOD_NS / 2) CLK = ~CLK;

    function automatic int swing_uv(input logic [5:0] code);
        return SWING_START_UV + SWING_STEP_UV * int'(code);
    endfunction

    // StrongARM model: decides 2 ns after STROBE rises and holds until the next decision
    always @(posedge STROBE) begin
        #2;
        case (mode)
            1: CMP = 1'b0;
            2: CMP = 1'b1;
            default: CMP = (swing_uv(CODE) >= target_uv);
        endcase
    end

    // Reduce with XOR to find X and Z, because Icarus 13 reports every concatenation as unknown in $isunknown.
    always @(negedge CLK) begin
        if (checking_unknowns && ((^{CODE, STROBE, DONE, MISS}) === 1'bx)) begin
            reset_unknowns++;
            $display("unknown output at %0d ns: CODE %b STROBE %b DONE %b MISS %b",
                     $time, CODE, STROBE, DONE, MISS);
        end
    end

    // strobe protocol
    always @(posedge CLK) begin
        if (RST_N && STROBE === 1'b1) begin
            strobe_width++;
        end
    end

    always @(posedge STROBE) begin
        if (strobes < 6) begin
            trials[strobes] = CODE;
        end
        if (stable_clocks < SETTLE) begin
            failures++;
            $display("STROBE after %0d stable clocks, code %0d", stable_clocks, CODE);
        end
        strobes++;
    end

    // Clocks since CODE last moved, counted so that a change at edge n and STROBE at edge n + 8 give 8
    always @(posedge CLK) begin
        stable_clocks = (CODE !== previous_code) ? 1 : stable_clocks + 1;
        previous_code = CODE;
    end

    task automatic check_reset_values(input string where);
        if (CODE !== 6'b100000 || STROBE !== 1'b0 || DONE !== 1'b0 || MISS !== 1'b0) begin
            failures++;
            $display("%s: reset values wrong, CODE %b STROBE %b DONE %b MISS %b",
                     where, CODE, STROBE, DONE, MISS);
        end
    endtask

    // expected result of the search for a given comparator
    function automatic logic [5:0] expected_trial(input int step, input int case_mode, input int case_target);
        logic [5:0] code;
        logic [5:0] bit_mask;
        code = 6'd0;
        for (int index = 5; index >= 5 - step; index--) begin
            bit_mask = 6'd1 << index;
            if (index == 5 - step) begin
                return code | bit_mask;
            end
            if (case_mode == 1 || (case_mode == 0 && swing_uv(code | bit_mask) < case_target)) begin
                code = code | bit_mask;
            end
        end
        return code;
    endfunction

    task automatic run_case(input string name, input int case_mode, input int case_target,
                            input logic [5:0] want_code, input logic want_miss);
        logic [5:0] want_trial;

        mode = case_mode;
        target_uv = case_target;
        CMP = 1'b0;

        // release between clock edges, as an external reset would
        #(PERIOD_NS / 4);
        RST_N = 1'b0;
        #1;
        check_reset_values(name);
        strobes = 0;
        strobe_width = 0;
        repeat (3) @(posedge CLK);
        #(PERIOD_NS / 3);
        RST_N = 1'b1;

        repeat (SEARCH_CLOCKS + 4) @(posedge CLK);
        #1;

        if (DONE !== 1'b1 || CODE !== want_code || MISS !== want_miss) begin
            failures++;
            $display("%s: CODE %0d DONE %b MISS %b, expected CODE %0d MISS %b",
                     name, CODE, DONE, MISS, want_code, want_miss);
        end

        if (strobes != 6 || strobe_width != 6) begin
            failures++;
            $display("%s: %0d strobes over %0d clocks, expected 6 of one clock",
                     name, strobes, strobe_width);
        end

        for (int step = 0; step < 6 && step < strobes; step++) begin
            want_trial = expected_trial(step, case_mode, case_target);
            if (trials[step] !== want_trial) begin
                failures++;
                $display("%s: trial %0d was %0d, expected %0d", name, step, trials[step], want_trial);
            end
        end

        // held after DONE
        repeat (20) @(posedge CLK);
        #1;
        if (DONE !== 1'b1 || CODE !== want_code || STROBE !== 1'b0 || strobes != 6) begin
            failures++;
            $display("%s: result not held after DONE", name);
        end
    endtask

    initial begin
        logic [5:0] want;

        // first reset, asserted away from a clock edge
        #5;
        RST_N = 1'b0;
        #1;
        checking_unknowns = 1'b1;
        check_reset_values("power-up reset");

        // every threshold on the curve
        for (int threshold = 0; threshold < 64; threshold++) begin
            want = (threshold == 0) ? 6'd1 : 6'(threshold);
            run_case($sformatf("threshold %0d", threshold), 0,
                     swing_uv(6'(threshold)) - SWING_STEP_UV / 2, want, 1'b0);
        end

        // comparator stuck either way
        run_case("CMP always 0", 1, 0, 6'd63, 1'b1);
        run_case("CMP always 1", 2, 0, 6'd1, 1'b0);

        // reset in the middle of a search, then a clean search
        mode = 0;
        target_uv = swing_uv(6'd37) - SWING_STEP_UV / 2;
        RST_N = 1'b0;
        #7;
        RST_N = 1'b1;
        repeat (20) @(posedge CLK);
        #3;
        RST_N = 1'b0;
        #1;
        check_reset_values("reset during search");
        run_case("search after an interrupted one", 0, target_uv, 6'd37, 1'b0);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
