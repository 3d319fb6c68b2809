* lpflow_lsbuf_lh_isowell_4 A->X rise on a straight input ramp, tt 25 C, VPWR 1.80 V, LOWLVPWR at vin
* The testbench writes models.spice (tt models) and cell.spice (the CDL netlist converted to SPICE) beside this deck.
.include models.spice
.include cell.spice
.temp 25
.option seed=1

* corner and kit grid point (slew 0.122474 ns, load 0.00515929 pF)
* The ramp runs 0 to vin in slew/0.6, so that its 20 % to 80 % time equals the slew.
.param vin=1.40 vpwr=1.80
.param slew=0.122474n load=0.00515929p ramp={slew/0.6}
.csparam a_mid={vin/2}
.csparam x_mid={vpwr/2}

* rails
vlowlvpwr lowlvpwr 0 {vin}
vpwr vpwr 0 {vpwr}
vpb vpb 0 {vpwr}
vgnd vgnd 0 0
vnb vnb 0 0

* input ramp and load
va a 0 pwl(0 0 100p 0 {100p+ramp} {vin})
cx x 0 {load}

xdut a lowlvpwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
.control
tran 1p 1.5n 0 1p
meas tran delay trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1
echo "scaline point=0 delay=$&delay"
quit
.endc
.end
