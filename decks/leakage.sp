* scaline leakage per input state and per rail (DC at gmin 1e-15): ${cell} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
.option gmin=1e-15 abstol=1e-16 vntol=1e-9 itl1=2000 itl6=200 itl2=50 itl4=10
.control
*{ point
*{ input
alter v_${node}_n dc = ${bit}
*} input
op
echo "scaline point=${index} ${rail_currents} ${input_currents} ${output_levels}"
destroy all
*} point
quit
.endc
.end
