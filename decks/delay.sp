* scaline delay, slew and internal energy (transient): ${cell} ${arc} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*< thresholds.sp: delay and slew thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.control
*{ record_setup
save all @c_${node}[i]
*} record_setup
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
meas tran delay trig v(${pin_node}) val=$&mid_${edge_in}_${pin} ${edge_in}=1${td} targ v(${output_node}) val=$&mid_${edge_out}_${output} ${edge_out}=1${td}
meas tran t_reference when v(${pin_node})=$&mid_${edge_in}_${pin} ${edge_in}=1${td}
meas tran t_first when v(${output_node})=$&${first}_${edge_out}_${output} ${edge_out}=1${td}
meas tran t_second when v(${output_node})=$&${second}_${edge_out}_${output} ${edge_out}=1${td}
meas tran begin_level find v(${output_node}) at=${begin}
*{ charge
meas tran q_${name} integ i(v_${node}) from=${start} to=${stop}
*} charge
*{ end
meas tran end_${output} find v(${node}) at=${at}
*} end
*{ record
wrdata ${file} @c_${node}[i] v(${node})
*} record
echo "scaline point=${index} delay=$&delay t_reference=$&t_reference t_first=$&t_first t_second=$&t_second begin_level=$&begin_level window=${window} ${charges} ${ends}"
destroy all
*} point
quit
.endc
.end
