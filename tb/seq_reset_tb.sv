// =============================================================================
// seq_reset_tb.sv -- sequencer outputs known from reset onwards
// =============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  OUTPUTS = 6;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'bx;
    logic       TEST  = 1'bx;
    logic       CMPH  = 1'bx;
    logic       CMPL  = 1'bx;
    logic [1:0] SEL;
    logic       HOLDX, SOUT, DONE, PASS;
    bit         running = 1'b0;

    always #(PERIOD / 2) if (running) CLK = ~CLK;

    seq dut (.CLK, .RST_N, .TEST, .CMPH, .CMPL, .SEL, .HOLDX, .SOUT, .DONE, .PASS);

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------

    string                names [OUTPUTS] = '{"SEL[1]", "SEL[0]", "HOLDX", "SOUT", "DONE", "PASS"};
    logic [OUTPUTS-1:0]   unknown = '0;
    logic [OUTPUTS-1:0]   sampled;

    task automatic sample(string when);
        sampled = {SEL, HOLDX, SOUT, DONE, PASS};
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (sampled[OUTPUTS - 1 - bit_index] !== 1'b0 && sampled[OUTPUTS - 1 - bit_index] !== 1'b1 &&
                !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("%s is %b %s", names[bit_index], sampled[OUTPUTS - 1 - bit_index], when);
            end
    endtask

    bit watching = 1'b0;

    always @(CLK) if (watching) #1 sample($sformatf("at %0t ps", $time));

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Every input is unknown until reset, the clock is stopped when it comes,
    // and the comparators stay unknown after it.
    initial begin
        #5 RST_N = 1'b0;
        #1 sample("in reset before any clock");

        watching = 1'b1;
        running  = 1'b1;
        repeat (3) @(posedge CLK);

        @(negedge CLK);
        #12 RST_N = 1'b1;
        TEST = 1'b0;
        repeat (40) @(posedge CLK);

        // a whole sequence with a stage that answers (0, 1) at every step
        {CMPH, CMPL} = 2'b01;
        @(negedge CLK);
        #12 TEST = 1'b1;
        repeat (40) @(posedge CLK);
        if (DONE !== 1'b1) $fatal(1, "no DONE within 40 clocks");

        watching = 1'b0;
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
