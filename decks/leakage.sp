* scaline leakage per input state and per rail (DC at gmin 1e-15): $cell at $corner
$models
.temp $temp
.option seed=1
$rails
.include "$netlist"
$dut
$drivers
$loads
.option gmin=1e-15 abstol=1e-16 vntol=1e-9 itl1=2000 itl6=200 itl2=50 itl4=10
.control
$body
quit
.endc
.end
