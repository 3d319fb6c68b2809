// Isolation at the edge of a domain that can be switched off, for the check that Yosys maps onto
// our own Liberty. While sleep is high, zero_out is clamped to 0 and one_out to 1. The held output
// comes from a latch that is transparent while enable is high and keeps its level while it is low.
module isolation (
    input  wire sleep,
    input  wire enable,
    input  wire zero_in,
    input  wire one_in,
    input  wire held_in,
    output wire zero_out,
    output wire one_out,
    output reg  held_out
);

    assign zero_out = zero_in & ~sleep;
    assign one_out = one_in | sleep;

    always @*
        if (enable)
            held_out = held_in;

endmodule
