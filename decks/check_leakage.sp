* ${cell} leakage check
*< library_header.sp: models, supplies, netlist, cell and options, from the written library
*{ input
v_${node}_in ${node} 0 dc 0
*} input
*{ hold
.param hold_level=0
*{ nodeset
.nodeset v(xdut.${net})={${level}*${rail}}
*} nodeset
*} hold
.control
*{ point
*{ stored
alterparam hold_level=${level}
reset
*} stored
*{ input_level
alter v_${node}_in dc = ${volts}
*} input_level
op
echo "scaline point=${index} ${currents} ${outputs}"
destroy all
*} point
quit
.endc
.end
