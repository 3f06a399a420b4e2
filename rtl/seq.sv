// =============================================================================
// seq.sv -- self-test sequencer of the sample-and-hold
// =============================================================================

`timescale 1ns / 1ps

module seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       CMPH,
    input  logic       CMPL,
    output logic [1:0] SEL,
    output logic       HOLDX,
    output logic       SOUT,
    output logic       DONE,
    output logic       PASS
);

    // -------------------------------------------------------------------------
    // Codes and schedule
    // -------------------------------------------------------------------------

    localparam logic [1:0] SEL_NORMAL   = 2'b00;
    localparam logic [1:0] SEL_ZERO     = 2'b01;
    localparam logic [1:0] SEL_POSITIVE = 2'b10;
    localparam logic [1:0] SEL_NEGATIVE = 2'b11;

    // zero (0,1), positive (1,1), negative (0,0)
    localparam logic [5:0] EXPECTED = 6'b01_11_00;

    localparam int WORD_BITS = 7;
    localparam logic [3:0] PHASE_LOAD = 4'd8;
    localparam logic [3:0] PHASE_LAST = 4'd15;

    logic       test_meta;
    logic       test_armed;
    logic [3:0] phase;
    logic [5:0] result;
    logic [WORD_BITS-1:0] word;

    // -------------------------------------------------------------------------
    // TEST synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) test_meta <= 1'b0;
        else        test_meta <= TEST;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) test_armed <= 1'b0;
        else        test_armed <= test_meta;

    // -------------------------------------------------------------------------
    // Phase counter and stage controls, falling edge
    // -------------------------------------------------------------------------

    // A low TEST is taken from the first stage, which has had half a period
    // to settle, so that normal mode returns within two clocks of its fall.
    logic [3:0] phase_next;

    always_comb begin
        if (!test_meta)
            phase_next = 4'd0;
        else if (phase == 4'd0)
            phase_next = test_armed ? 4'd1 : 4'd0;
        else if (phase == PHASE_LAST)
            phase_next = PHASE_LAST;
        else
            phase_next = phase + 4'd1;
    end

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            phase <= 4'd0;
            SEL   <= SEL_NORMAL;
            HOLDX <= 1'b0;
        end else begin
            phase <= phase_next;
            case (phase_next)
                4'd1, 4'd2: SEL <= SEL_ZERO;
                4'd3, 4'd4: SEL <= SEL_POSITIVE;
                4'd5, 4'd6: SEL <= SEL_NEGATIVE;
                default:    SEL <= SEL_NORMAL;
            endcase
            HOLDX <= (phase_next == 4'd2) || (phase_next == 4'd4) || (phase_next == 4'd6);
        end

    // -------------------------------------------------------------------------
    // Results and word, rising edge
    // -------------------------------------------------------------------------

    // Comparators decide on the rising edge at phases 2, 4 and 6 and are read
    // one clock later, at phases 3, 5 and 7.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            result <= '0;
            word   <= '0;
            DONE   <= 1'b0;
            PASS   <= 1'b0;
        end else if (phase == 4'd0) begin
            result <= '0;
            word   <= '0;
            DONE   <= 1'b0;
            PASS   <= 1'b0;
        end else begin
            case (phase)
                4'd3: result[5:4] <= {CMPH, CMPL};
                4'd5: result[3:2] <= {CMPH, CMPL};
                4'd7: result[1:0] <= {CMPH, CMPL};
                default: ;
            endcase

            if (phase == PHASE_LOAD)
                word <= {result, result == EXPECTED};
            else
                word <= {word[WORD_BITS-2:0], 1'b0};

            if (phase == PHASE_LAST && !DONE) begin
                DONE <= 1'b1;
                PASS <= (result == EXPECTED);
            end
        end

    assign SOUT = word[WORD_BITS-1];

endmodule
