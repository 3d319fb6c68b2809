// Level shifter tops, one per direction, because the HL libraries hold tap_1 alone.
module shifters_lh (
    input  wire isowell_in,
    input  wire tap_in,
    output wire isowell_out,
    output wire tap_out
);

    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 isowell (.A(isowell_in), .X(isowell_out));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 tap (.A(tap_in), .X(tap_out));

endmodule

module shifters_hl (
    input  wire tap_in,
    output wire tap_out
);

    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 tap (.A(tap_in), .X(tap_out));

endmodule
