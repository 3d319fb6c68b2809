* lpflow_lsbuf_lh_isowell_4 input switching point at LOWLVPWR 1.40 V and 1.54 V, tt 25 C, VPWR 1.80 V
* The testbench writes models.spice (tt models) and cell.spice (the CDL netlist converted to SPICE) beside this deck.
* A is swept up and down in 0.5 mV steps and the point is where X passes half of VPWR.
.include models.spice
.include cell.spice
.temp 25
.option seed=1

* rails
.param low_rail=1.4
vlowlvpwr lowlvpwr 0 {low_rail}
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

va a 0 0
xdut a lowlvpwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
cx x 0 1f

.option gmin=1e-12
.control
dc va 0 1.98 0.0005
meas dc up when v(x)=0.9 cross=1
echo "scaline point=0 cross=$&up"
dc va 1.98 0 -0.0005
meas dc down when v(x)=0.9 cross=1
echo "scaline point=1 cross=$&down"
alterparam low_rail=1.54
reset
dc va 0 1.98 0.0005
meas dc up when v(x)=0.9 cross=1
echo "scaline point=2 cross=$&up"
dc va 1.98 0 -0.0005
meas dc down when v(x)=0.9 cross=1
echo "scaline point=3 cross=$&down"
quit
.endc
.end
