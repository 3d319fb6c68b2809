* lpflow_lsbuf_lh_hl_isowell_tap_1 leakage from VPWRIN at A=1, tt 25 C, VPWR 1.80 V and VPWRIN 1.40 V on plain DC sources
* The testbench writes models.spice (tt models) and cell.spice (the kit's SPICE view) beside this deck.
.include models.spice
.include cell.spice
.temp 25
.option seed=1

* rails, no VNB because the nfets sit on VGND
vpwrin vpwrin 0 1.4
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0

* input at the VPWRIN level, output left open
va a 0 1.4

xdut a vgnd vpb vpwrin vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

.option gmin=1e-15 abstol=1e-16 vntol=1e-9 itl1=2000
.control
op
echo "scaline point=0 i_vpwrin=$&i(vpwrin)"
quit
.endc
.end
