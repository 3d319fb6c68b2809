* lpflow_inputisolatch_1 switching point of D with the latch open, tt 25 C, VPWR 1.80 V, by a DC sweep
* The testbench writes models.spice (tt models) and cell.spice (the kit's SPICE netlist) beside this deck.
* D is swept up and down in 0.5 mV steps and the point is where Q passes half of VPWR.
.include models.spice
.include cell.spice
.temp 25
.option seed=1

* rails
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

vd d 0 0
vsleep_b sleep_b 0 1.8
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
cq q 0 1f

.option gmin=1e-12
.control
dc vd 0 1.98 0.0005
meas dc up when v(q)=0.9 cross=1
echo "scaline point=0 cross=$&up"
dc vd 1.98 0 -0.0005
meas dc down when v(q)=0.9 cross=1
echo "scaline point=1 cross=$&down"
quit
.endc
.end
