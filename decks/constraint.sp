* scaline latch constraint trials (transient, driven through ngspice's pipe mode): $cell $arc at $corner
$models
.temp $temp
.option seed=1
$rails
.include "$netlist"
$dut
$drivers
$loads
$thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.end
