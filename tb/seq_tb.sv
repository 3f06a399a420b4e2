// =============================================================================
// seq_tb.sv -- self-checking sequencer testbench around the stage model
// =============================================================================

`timescale 1ns / 1ps

module seq_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD        = 50.0;     // ns, 20 MHz
    localparam real QUARTER       = 0.125;    // V, differential tap
    localparam real NORMAL_INPUT  = 0.2;      // V, differential
    localparam int  MAX_CLOCKS    = 32;
    localparam int  RETURN_CLOCKS = 2;
    localparam real TOLERANCE     = 0.03;     // V, held level against intended
    localparam real CLEARANCE     = 0.05;     // V, held level from either threshold
    localparam real DECISION      = 1.5;      // ns, comparator edge to output
    localparam int  QUIET_CLOCKS  = 20;
    localparam int  LAST_CLOCKS   = 4000;

    localparam logic [2:0]  NORMAL   = 3'b00_0;
    localparam logic [17:0] SCHEDULE = 18'b01_0_01_1_10_0_10_1_11_0_11_1;

    // -------------------------------------------------------------------------
    // Stage, comparators and sequencer
    // -------------------------------------------------------------------------

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       TEST  = 1'b0;
    logic       CMPH  = 1'b1;    // no stage can answer (1, 0)
    logic       CMPL  = 1'b0;
    logic [1:0] SEL;
    logic       HOLDX, SOUT, DONE, PASS;
    real        VIN   = NORMAL_INPUT;
    real        VQ    = QUARTER;
    real        VOUT;

    always #(PERIOD / 2) CLK = ~CLK;

    hold_model stage (.CLK, .SEL, .HOLDX, .VIN, .VQ, .VOUT);

    // CMPCK is a rising CLK while HOLDX is high, and the latches hold between
    // decisions.
    always @(posedge CLK)
        if (HOLDX === 1'b1) begin
            CMPH <= #(DECISION) (VOUT >  VQ);
            CMPL <= #(DECISION) (VOUT > -VQ);
        end

    seq dut (.CLK, .RST_N, .TEST, .CMPH, .CMPL, .SEL, .HOLDX, .SOUT, .DONE, .PASS);

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    string case_name;
    int    failures = 0;
    bit    summary  = 1'b1;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %s at %t: %s", case_name, $realtime, what);
    endfunction

    // SEL and HOLDX must change only while CLK is low, so that a gated phase
    // never glitches. A reset may clear them at any time.
    bit checking = 1'b0;

    always @(SEL or HOLDX)
        if (checking && RST_N === 1'b1 && CLK === 1'b1)
            fail($sformatf("SEL or HOLDX changed while CLK was high (SEL %b, HOLDX %b)", SEL, HOLDX));

    // A reduction is used because Icarus misreads $isunknown of a concatenation
    always @(CLK)
        if (checking && ^{SEL, HOLDX, SOUT, DONE, PASS} === 1'bx)
            fail($sformatf("unknown output (SEL %b, HOLDX %b, SOUT %b, DONE %b, PASS %b)",
                           SEL, HOLDX, SOUT, DONE, PASS));

    // Outside a sequence the stage stays in normal mode and DONE low
    bit quiet = 1'b0;

    always @(CLK)
        if (quiet && ({SEL, HOLDX} !== NORMAL || DONE !== 1'b0))
            fail($sformatf("not in normal mode after an abort (SEL %b, HOLDX %b, DONE %b)",
                           SEL, HOLDX, DONE));

    // -------------------------------------------------------------------------
    // Recording
    // -------------------------------------------------------------------------

    bit         recording = 1'b0;
    int         clocks;
    logic [2:0] steps [MAX_CLOCKS + 2];
    logic [6:0] shifted;
    real        levels [$];

    always @(posedge CLK)
        if (recording) begin
            clocks++;
            if (clocks <= MAX_CLOCKS + 1) steps[clocks] = {SEL, HOLDX};
            if (HOLDX === 1'b1) levels.push_back(VOUT);
        end

    always @(negedge CLK)
        if (recording && DONE !== 1'b1) shifted = {shifted[5:0], SOUT};

    // -------------------------------------------------------------------------
    // Tasks
    // -------------------------------------------------------------------------

    task automatic start_recording();
        clocks    = 0;
        shifted   = 'x;
        levels    = {};
        recording = 1'b1;
    endtask

    // Asynchronous inputs move a little after a falling edge
    task automatic after_fall(real delay);
        @(negedge CLK);
        #(delay);
    endtask

    task automatic raise_test();
        after_fall(12.0);
        TEST = 1'b1;
        start_recording();
    endtask

    task automatic drop_test();
        after_fall(12.0);
        TEST = 1'b0;
        repeat (QUIET_CLOCKS) @(posedge CLK);
    endtask

    function automatic logic [2:0] expected_step(int first, int clock);
        if (clock >= first && clock < first + 6) return SCHEDULE[3 * (5 - (clock - first)) +: 3];
        return NORMAL;
    endfunction

    // Waits for DONE and checks the verdict, the word, the clock count, the
    // SEL and HOLDX schedule and the levels the comparators saw. The intended
    // levels are the stage's gain times 0, +VQ and -VQ, plus its output offset.
    task automatic finish_sequence(logic [6:0] word, real gain, real offset);
        int         first;
        real        intended;
        logic [2:0] want;

        while (DONE !== 1'b1 && clocks <= MAX_CLOCKS) @(negedge CLK);
        recording = 1'b0;

        if (DONE !== 1'b1 || clocks > MAX_CLOCKS) begin
            fail($sformatf("no DONE within %0d clocks", MAX_CLOCKS));
            return;
        end

        if (summary) begin
            $write("%s: word %b, PASS %b, DONE at clock %0d, held", case_name, shifted, PASS, clocks);
            foreach (levels[step]) $write(" %.4f", levels[step]);
            $display(" V");
        end
        if (shifted !== word)
            fail($sformatf("word %b, expected %b", shifted, word));
        if (PASS !== word[0])
            fail($sformatf("PASS %b, expected %b", PASS, word[0]));

        first = 0;
        for (int clock = 1; clock <= clocks; clock++)
            if (first == 0 && steps[clock] !== NORMAL) first = clock;
        if (first == 0)
            fail("no self-test step applied");
        else
            for (int clock = 1; clock <= clocks; clock++) begin
                want = expected_step(first, clock);
                if (steps[clock] !== want)
                    fail($sformatf("clock %0d: SEL, HOLDX %b_%b, expected %b_%b", clock,
                                   steps[clock][2:1], steps[clock][0], want[2:1], want[0]));
            end

        if (levels.size() != 3)
            fail($sformatf("%0d comparator decisions, expected 3", levels.size()));
        else
            for (int step = 0; step < 3; step++) begin
                intended = offset + gain * (step == 0 ? 0.0 : step == 1 ? QUARTER : -QUARTER);
                if (levels[step] < intended - TOLERANCE || levels[step] > intended + TOLERANCE)
                    fail($sformatf("step %0d held %.4f V, intended %.4f V", step, levels[step], intended));
                if (levels[step] > QUARTER - CLEARANCE && levels[step] < QUARTER + CLEARANCE ||
                    levels[step] > -QUARTER - CLEARANCE && levels[step] < -QUARTER + CLEARANCE)
                    fail($sformatf("step %0d held %.4f V, within %.3f V of a threshold", step, levels[step], CLEARANCE));
            end
    endtask

    task automatic full_sequence(logic [6:0] word, real gain, real offset);
        raise_test();
        finish_sequence(word, gain, offset);
        drop_test();
    endtask

    // Checks normal mode RETURN_CLOCKS after an abort, then no DONE for a while
    task automatic expect_normal(string cause);
        #(RETURN_CLOCKS * PERIOD);
        if ({SEL, HOLDX} !== NORMAL)
            fail($sformatf("SEL %b, HOLDX %b %0d clocks after %s", SEL, HOLDX, RETURN_CLOCKS, cause));
        quiet = 1'b1;
        repeat (QUIET_CLOCKS) @(posedge CLK);
        quiet = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    localparam logic [6:0] GOOD_WORD = 7'b01_11_00_1;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case given");

        #1 RST_N = 1'b0;
        checking = 1'b1;
        repeat (2) @(posedge CLK);
        after_fall(12.0);
        RST_N = 1'b1;
        repeat (2) @(posedge CLK);

        // Icarus cannot switch on a string
        if      (case_name == "good")      full_sequence(GOOD_WORD,     2.0, 0.0);
        else if (case_name == "gain_half") full_sequence(7'b01_01_01_0, 0.5, 0.0);
        else if (case_name == "stuck")     full_sequence(7'b01_01_01_0, 0.0, 0.0);
        else if (case_name == "offset")    full_sequence(7'b11_11_01_0, 2.0, 0.25);

        // TEST falls at every half clock from the start to the shift-out
        else if (case_name == "test_drop")
            for (int half = 1; half <= 28; half++) begin
                raise_test();
                #(half * PERIOD / 2);
                TEST = 1'b0;
                recording = 1'b0;
                expect_normal($sformatf("TEST fell %0d half clocks into the sequence", half));
            end

        // RST_N falls at every half clock, and the sequence then runs again
        // from its start because TEST is still high.
        else if (case_name == "reset_drop") begin
            summary = 1'b0;
            for (int half = 1; half <= 28; half++) begin
                raise_test();
                #(half * PERIOD / 2 + 3.0);
                RST_N = 1'b0;
                recording = 1'b0;
                #(1.0);
                if ({SEL, HOLDX, SOUT, DONE, PASS} !== {NORMAL, 3'b000})
                    fail($sformatf("SEL %b, HOLDX %b, SOUT %b, DONE %b, PASS %b in reset %0d half clocks into the sequence",
                                   SEL, HOLDX, SOUT, DONE, PASS, half));
                repeat (3) @(posedge CLK);
                after_fall(12.0);
                RST_N = 1'b1;
                start_recording();
                finish_sequence(GOOD_WORD, 2.0, 0.0);
                drop_test();
            end
        end
        else
            $fatal(1, "unknown case %s", case_name);

        if (case_name == "test_drop" || case_name == "reset_drop")
            $display("%s: 28 aborts, one at each half clock", case_name);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (LAST_CLOCKS) @(posedge CLK);
        $fatal(1, "case %s ran past %0d clocks", case_name, LAST_CLOCKS);
    end

endmodule
