// ------------------------------------------------------------------
// control.v  Enable and trim register of the LNA tile
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module control (
    input  wire       reset,
    input  wire       strobe,
    input  wire [2:0] word,
    output reg        en,
    output reg        trim1,
    output reg        trim0
);

    // word is {en, trim1, trim0}; reset leaves the LNA disabled with
    // pins 00, which the LNA decodes to its middle trim code
    always @(posedge strobe or posedge reset) begin
        if (reset)
            {en, trim1, trim0} <= 3'b000;
        else
            {en, trim1, trim0} <= word;
    end

endmodule
