* scaline working rails (levels and delay bound per rail step): ${cell} ${arc} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*< thresholds.sp: delay and slew thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=1000 itl4=100 itl2=50
.control
*{ point
*{ setting
alterparam ${name}=${volts}
*} setting
reset
*{ vector
*{ input
alter @v_${node}_n[pwl] = [ 0 ${bit} 1 ${bit} ]
*} input
op
*{ output
set ${node}_${number} = "$&v(${node})"
*} output
*} vector
*{ transient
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
meas tran t_in when v(${pin_node})=$&mid_${edge}_${pin} ${edge}=1
let bound = t_in + ${bound}
meas tran late find v(${output_node}) at=$&bound
set late_${edge} = "$&late"
*} transient
echo "scaline point=${index} ${readings} late_rise=$late_rise late_fall=$late_fall ${levels}"
destroy all
*} point
quit
.endc
.end
