// ------------------------------------------------------------------
// control_tb.v  Icarus testbench of the LNA tile register
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module control_tb;

    reg        reset;
    reg        strobe;
    reg  [2:0] word;
    wire       en;
    wire       trim1;
    wire       trim0;
    integer    failures;
    integer    checks;
    integer    code;

    control dut (
        .reset  (reset),
        .strobe (strobe),
        .word   (word),
        .en     (en),
        .trim1  (trim1),
        .trim0  (trim0)
    );

    // compares the outputs with a word, x and z included
    task expect_word(input [2:0] expected, input [8*40-1:0] label);
        begin
            checks = checks + 1;
            if ({en, trim1, trim0} !== expected) begin
                failures = failures + 1;
                $display("FAIL %0s: read %b, expected %b", label, {en, trim1, trim0}, expected);
            end
        end
    endtask

    task pulse_strobe;
        begin
            #10 strobe = 1'b1;
            #10 strobe = 1'b0;
            #10;
        end
    endtask

    initial begin
        failures = 0;
        checks   = 0;
        strobe   = 1'b0;
        word     = 3'b111;

        // reset state
        reset = 1'b1;
        #10;
        expect_word(3'b000, "reset");
        #10 reset = 1'b0;
        #10;
        expect_word(3'b000, "after reset");

        // each of the eight words
        for (code = 0; code < 8; code = code + 1) begin
            word = code;
            pulse_strobe;
            expect_word(code, "word loaded on strobe");
        end

        // a new word without a strobe is not taken
        word = 3'b010;
        #40;
        expect_word(3'b111, "word without strobe");

        // a strobe held high takes no later word
        #10 strobe = 1'b1;
        #10 word = 3'b001;
        #20;
        expect_word(3'b010, "word changed under a high strobe");
        strobe = 1'b0;
        #10;

        // a strobe during reset loads nothing
        word  = 3'b101;
        reset = 1'b1;
        #10;
        expect_word(3'b000, "reset over a loaded word");
        pulse_strobe;
        expect_word(3'b000, "strobe during reset");
        reset = 1'b0;
        #10;
        expect_word(3'b000, "strobe during reset, after reset");

        // the next strobe loads again
        pulse_strobe;
        expect_word(3'b101, "first strobe after reset");

        $display("control_tb: %0d checks, %0d failed", checks, failures);
        if (failures == 0)
            $display("control_tb: PASS");
        else
            $display("control_tb: FAIL");
        $finish;
    end

endmodule
