// A switched-domain block's crossing into the always-on domain and back. Two 1.40 V inputs are
// shifted up by isowell_4 and isolated while sleep is high. The data is held by the isolation latch
// while sleep_b is low, gated off by hold, and shifted back down to 1.40 V by tap_1.
module crossing (
    input  wire data_in,
    input  wire enable_in,
    input  wire sleep,
    input  wire sleep_b,
    output wire data_out
);

    wire data_shifted, enable_shifted, hold, data_isolated, data_held, data_driven;

    // LH crossings, 1.40 V to 1.80 V
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift_data (.A(data_in), .X(data_shifted));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift_enable (.A(enable_in), .X(enable_shifted));

    // isolation: hold is clamped to 1 and the data to 0 while sleep is high
    sky130_fd_sc_hd__lpflow_inputiso1p_1 u_clamp_hold (.A(enable_shifted), .SLEEP(sleep), .X(hold));
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_clamp_data (.A(data_shifted), .SLEEP(hold), .X(data_isolated));
    sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(data_isolated), .SLEEP_B(sleep_b), .Q(data_held));
    sky130_fd_sc_hd__lpflow_isobufsrc_8 u_drive (.A(data_held), .SLEEP(hold), .X(data_driven));

    // HL crossing, 1.80 V to 1.40 V
    sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 u_shift_out (.A(data_driven), .X(data_out));

endmodule
