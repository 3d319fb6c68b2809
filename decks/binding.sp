* scaline rail bindings (sweeps of each input, each rail raised in turn): $cell at $corner
$models
.temp $temp
.option seed=1
$rails
.include "$netlist"
$dut
$drivers
$loads
.option gmin=1e-12 abstol=1e-13 vntol=1e-7 itl1=1000 itl2=200 itl4=10
.control
$body
quit
.endc
.end
