* lpflow_lsbuf_lh_isowell_4 leakage from LOWLVPWR at A=0, tt 25 C, VPWR 1.80 V and LOWLVPWR 1.40 V on plain DC sources
* The testbench writes models.spice (tt models) and cell.spice (the CDL netlist converted to SPICE) beside this deck.
.include models.spice
.include cell.spice
.temp 25
.option seed=1

* rails
vlowlvpwr lowlvpwr 0 1.4
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* input, output left open
va a 0 0

xdut a lowlvpwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

.option gmin=1e-15 abstol=1e-16 vntol=1e-9 itl1=2000
.control
op
echo "scaline point=0 i_lowlvpwr=$&i(vlowlvpwr)"
quit
.endc
.end
