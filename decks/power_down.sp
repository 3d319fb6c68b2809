* scaline power-down (transients with one primary rail taken to 0 V): $cell at $corner
$models
.temp $temp
.option seed=1
$rails
.include "$netlist"
$dut
$drivers
$loads
.model scaline_open sw vt=0.5 vh=0.1 ron=1 roff=1e15
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 itl1=1000 itl4=100 itl2=50
.control
$body
quit
.endc
.end
