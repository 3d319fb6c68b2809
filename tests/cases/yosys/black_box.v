// The HL top with a cell that no library holds, so OpenSTA links it as a black box.
module shifters_hl (
    input  wire tap_in,
    output wire tap_out
);

    nokit_lsbuf tap (.A(tap_in), .X(tap_out));

endmodule
