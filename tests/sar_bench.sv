// Self-checking testbench for sar_cal around a swing-versus-code model

`timescale 1ns / 1ps

module sar_bench;

    localparam int PERIOD_NS = 20;
    localparam int SYNC_CLOCKS = 2;

    // sar_cal runs with its default parameters, the ones that the co-simulated benches use, and
    // every clock count below is read from the instance so that it follows them.
    int startup = dut.STARTUP;
    int settle = dut.SETTLE;

    // rising CLK edges after RST_N rises: the synchroniser, the start-up delay, six trials of
    // SETTLE + 1 clocks and one clock for the +1
    int first_strobe_clocks = SYNC_CLOCKS + dut.STARTUP + dut.SETTLE;
    int done_clocks = SYNC_CLOCKS + dut.STARTUP + 6 * (dut.SETTLE + 1) + 1;

    // comparator decision after STROBE rises, prompt or just before the edge that ends STROBE
    localparam real PROMPT_NS = 6.0;
    localparam real LATE_NS = PERIOD_NS - 0.2;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CMP = 1'bx;
    logic [5:0] CODE;
    logic       STROBE;
    logic       DONE;
    logic       MISS;
    logic       DETEN;

    int failures = 0;
    int reset_unknowns = 0;
    bit watching = 1'b0;

    // swing model: the swing reaches the target from code `threshold` up, never for 64
    int threshold = 64;
    real decision_ns = PROMPT_NS;

    int strobes = 0;
    int strobe_clocks = 0;
    int stable_clocks = 0;
    int clocks_since_release = 0;
    int first_strobe_clock = -1;
    int done_clock = -1;
    logic [5:0] previous_code = 6'b0;
    logic [5:0] trials [6];

    sar_cal dut (
        .CLK(CLK), .RST_N(RST_N), .CMP(CMP),
        .CODE(CODE), .STROBE(STROBE), .DONE(DONE), .MISS(MISS), .DETEN(DETEN)
    );

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // comparator with its SR latch: unknown while it resolves, then held until the next strobe
    always @(posedge STROBE) begin
        CMP = 1'bx;
        #(decision_ns);
        CMP = (int'(CODE) >= threshold);
    end

    // unknown outputs, on every change and at every falling clock edge
    // XOR reduction is used because $isunknown on a concatenation always returns 1 in Icarus 13.
    task automatic check_known(input string when);
        if (watching && ((^{CODE, STROBE, DONE, MISS, DETEN}) === 1'bx)) begin
            reset_unknowns++;
            $display("unknown output %s at %0t ns: CODE %b STROBE %b DONE %b MISS %b DETEN %b",
                     when, $time, CODE, STROBE, DONE, MISS, DETEN);
        end
    endtask

    always @(CODE or STROBE or DONE or MISS or DETEN) begin
        #0 check_known("on change");
    end

    always @(negedge CLK) begin
        check_known("at clock");
    end

    // start-up delay and MISS, checked between clock edges
    always @(negedge CLK) begin
        if (watching && clocks_since_release < first_strobe_clocks
                && (CODE !== 6'd32 || STROBE !== 1'b0 || DONE !== 1'b0 || MISS !== 1'b0)) begin
            failures++;
            $display("start-up delay broken at clock %0d after release: CODE %b STROBE %b DONE %b MISS %b",
                     clocks_since_release, CODE, STROBE, DONE, MISS);
        end
        if (watching && DONE !== 1'b1 && MISS !== 1'b0) begin
            failures++;
            $display("MISS high before DONE at clock %0d after release", clocks_since_release);
        end
    end

    // detector enable, high from the first clock after the synchroniser until the clock that
    // raises DONE
    always @(negedge CLK) begin
        logic want_deten;

        want_deten = RST_N === 1'b1 && clocks_since_release > SYNC_CLOCKS
                     && clocks_since_release < done_clocks;
        if (watching && DETEN !== want_deten) begin
            failures++;
            $display("DETEN %b at clock %0d after release, expected %b (RST_N %b DONE %b)",
                     DETEN, clocks_since_release, want_deten, RST_N, DONE);
        end
    end

    // strobe protocol and settling
    always @(posedge CLK) begin
        if (STROBE === 1'b1) begin
            strobe_clocks++;
        end
        stable_clocks = (CODE !== previous_code) ? 1 : stable_clocks + 1;
        previous_code = CODE;
        if (RST_N === 1'b1) begin
            clocks_since_release++;
        end
    end

    always @(posedge STROBE) begin
        if (strobes == 0) begin
            first_strobe_clock = clocks_since_release;
        end
        if (strobes < 6) begin
            trials[strobes] = CODE;
        end
        if (stable_clocks < settle) begin
            failures++;
            $display("STROBE after %0d stable clocks at code %0d", stable_clocks, CODE);
        end
        strobes++;
    end

    always @(posedge DONE) begin
        done_clock = clocks_since_release;
    end

    task automatic check_reset_values(input string name);
        if (CODE !== 6'b100000 || STROBE !== 1'b0 || DONE !== 1'b0 || MISS !== 1'b0
                || DETEN !== 1'b0) begin
            failures++;
            $display("%s: reset values wrong, CODE %b STROBE %b DONE %b MISS %b DETEN %b",
                     name, CODE, STROBE, DONE, MISS, DETEN);
        end
    endtask

    // trial code that a correct search applies at each step
    function automatic logic [5:0] expected_trial(input int step, input int case_threshold);
        logic [5:0] code = 6'd0;
        for (int index = 5; index > 5 - step; index--) begin
            if (int'(code | (6'd1 << index)) < case_threshold) begin
                code |= 6'd1 << index;
            end
        end
        return code | (6'd1 << (5 - step));
    endfunction

    // assert away from a clock edge, so the reset is seen before any clock
    task automatic assert_reset(input string name);
        @(posedge CLK);
        #(PERIOD_NS / 4);
        RST_N = 1'b0;
        #1;
        check_reset_values({name, ", asynchronous assert"});
    endtask

    // The caller releases between clock edges, as an outside reset would, and the counts of the
    // search start again from there.
    task automatic release_reset(input int case_threshold, input real case_decision_ns);
        threshold = case_threshold;
        decision_ns = case_decision_ns;
        strobes = 0;
        strobe_clocks = 0;
        first_strobe_clock = -1;
        done_clock = -1;
        clocks_since_release = 0;
        RST_N = 1'b1;
    endtask

    // one whole search from the release just made
    task automatic follow_search(input string name, input int case_threshold);
        logic [5:0] want_code;
        logic       want_miss;

        want_code = (case_threshold == 0) ? 6'd1 : (case_threshold > 63) ? 6'd63 : 6'(case_threshold);
        want_miss = (case_threshold > 63);

        repeat (done_clocks + 2) @(posedge CLK);
        #1;

        if (DONE !== 1'b1 || CODE !== want_code || MISS !== want_miss) begin
            failures++;
            $display("%s: CODE %0d DONE %b MISS %b, expected CODE %0d MISS %b",
                     name, CODE, DONE, MISS, want_code, want_miss);
        end

        if (first_strobe_clock != first_strobe_clocks) begin
            failures++;
            $display("%s: first STROBE at clock %0d after release, expected %0d",
                     name, first_strobe_clock, first_strobe_clocks);
        end

        if (done_clock != done_clocks) begin
            failures++;
            $display("%s: DONE rose at clock %0d after release, expected %0d",
                     name, done_clock, done_clocks);
        end

        if (strobes != 6 || strobe_clocks != 6) begin
            failures++;
            $display("%s: %0d strobes over %0d clocks, expected 6 of one clock each",
                     name, strobes, strobe_clocks);
        end

        for (int step = 0; step < 6 && step < strobes; step++) begin
            if (trials[step] !== expected_trial(step, case_threshold)) begin
                failures++;
                $display("%s: trial %0d was %0d, expected %0d",
                         name, step, trials[step], expected_trial(step, case_threshold));
            end
        end

        // result held after DONE
        repeat (30) @(posedge CLK);
        #1;
        if (DONE !== 1'b1 || CODE !== want_code || MISS !== want_miss || STROBE !== 1'b0
                || DETEN !== 1'b0 || strobes != 6) begin
            failures++;
            $display("%s: result not held after DONE", name);
        end
    endtask

    task automatic run_case(input int case_threshold, input real case_decision_ns);
        string name;

        name = $sformatf("threshold %0d, decision at %.1f ns", case_threshold, case_decision_ns);
        assert_reset(name);

        repeat (3) @(posedge CLK);
        #1;
        check_reset_values({name, ", held in reset"});

        #(PERIOD_NS / 3);
        release_reset(case_threshold, case_decision_ns);
        follow_search(name, case_threshold);
    endtask

    // A reset of pulse_ns arrives `clocks` clocks after a release, a quarter period past the edge.
    // The search that follows its release is checked from the start.
    task automatic interrupt_case(input string name, input int clocks, input int pulse_ns);
        assert_reset(name);
        repeat (3) @(posedge CLK);
        #(PERIOD_NS / 3);
        release_reset(37, PROMPT_NS);

        repeat (clocks) @(posedge CLK);
        #(PERIOD_NS / 4);
        RST_N = 1'b0;
        #1;
        check_reset_values({name, ", asserted"});
        #(pulse_ns - 1);
        release_reset(37, PROMPT_NS);
        follow_search(name, 37);
    endtask

    initial begin
        $display("STARTUP %0d, SETTLE %0d: first STROBE on clock %0d, DONE on clock %0d",
                 startup, settle, first_strobe_clocks, done_clocks);

        // power-up reset, asserted away from a clock edge
        #5;
        RST_N = 1'b0;
        #1;
        watching = 1'b1;
        check_reset_values("power-up reset");

        // Every threshold, with the comparator prompt and then late. Threshold 63 is reached only
        // at the top code, and 64 by no code, which must end on 63 with MISS.
        for (int case_threshold = 0; case_threshold <= 64; case_threshold++) begin
            run_case(case_threshold, PROMPT_NS);
        end
        for (int case_threshold = 0; case_threshold <= 64; case_threshold++) begin
            run_case(case_threshold, LATE_NS);
        end

        // reset in the middle of a search, then a clean search
        @(posedge CLK);
        #7;
        RST_N = 1'b0;
        #7;
        release_reset(37, decision_ns);
        repeat (first_strobe_clocks + 2 * (settle + 1)) @(posedge CLK);
        #3;
        RST_N = 1'b0;
        #1;
        check_reset_values("reset during search");
        run_case(37, PROMPT_NS);

        // resets inside the start-up delay, during a STROBE, while a trial settles and before the +1
        interrupt_case("glitch in the start-up delay", SYNC_CLOCKS + startup / 2, 2);
        interrupt_case("reset held in the start-up delay", startup, 3 * PERIOD_NS);
        interrupt_case("reset on the last clock of the delay", SYNC_CLOCKS + startup - 1, 2);
        interrupt_case("reset just before the first STROBE", first_strobe_clocks - 1, 2);
        interrupt_case("reset during the first STROBE", first_strobe_clocks, 2);
        interrupt_case("reset during the fourth STROBE", first_strobe_clocks + 3 * (settle + 1), 30);
        interrupt_case("reset while the third trial settles", first_strobe_clocks + settle + 4, 2);
        interrupt_case("reset before the +1", done_clocks - 1, 2);

        // a glitch on RST_N shorter than a clock still restarts the search
        repeat (10) @(posedge CLK);
        #4;
        RST_N = 1'b0;
        #2;
        release_reset(37, PROMPT_NS);
        #1;
        check_reset_values("short reset pulse");
        follow_search("short reset pulse", 37);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #(2ms);
        $display("sar_bench: watchdog expired");
        $fatal(1);
    end

endmodule
