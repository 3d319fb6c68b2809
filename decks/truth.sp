* scaline truth table (DC): ${cell} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
.option gmin=1e-12 abstol=1e-13 vntol=1e-7 itl1=1000 itl2=50 itl4=10
.control
*{ point
*{ input
alter v_${node}_n dc = ${bit}
*} input
op
echo "scaline point=${index} ${levels}"
destroy all
*} point
quit
.endc
.end
