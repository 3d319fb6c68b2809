* scaline leakage of a closed latch per data level and stored level (DC at gmin 1e-15): ${cell} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*{ hold
.param hold_IQ=0
*{ nodeset
.nodeset v(xdut.${net})={${level}*${rail}}
*} nodeset
*} hold
.option gmin=1e-15 abstol=1e-16 vntol=1e-9 itl1=2000 itl6=200 itl2=50 itl4=10
.control
*{ point
alterparam hold_IQ=${stored}
reset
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
