* scaline input pin internal energy with the outputs held (transient): ${cell} ${arc} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*< thresholds.sp: delay and slew thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.control
*{ point
alter @v_${pin_node}_n[pwl] = ${wave}
*{ side
alter @v_${node}_n[pwl] = [ 0 ${bit} 1 ${bit} ]
*} side
*{ side_prelude
alter @v_${node}_n[pwl] = ${wave}
*} side_prelude
*{ output_load
alter c_${node} = ${farads}
*} output_load
tran ${step} ${stop} 0 ${step}
*{ charge
meas tran q_${name} integ i(v_${node}) from=${start} to=${stop}
*} charge
*{ end
meas tran end_${output} find v(${node}) at=${at}
*} end
echo "scaline point=${index} window=${window} ${charges} ${ends}"
destroy all
*} point
quit
.endc
.end
