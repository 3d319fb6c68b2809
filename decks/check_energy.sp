* ${cell} energy check
*< library_header.sp: models, supplies, netlist, cell and options, from the written library
*{ input
v_${node}_in ${node} 0 pwl(0 0 1 0)
*} input
c_load ${output} 0 1f
.control
*{ point
*{ wave
alter @v_${node}_in[pwl] = [ ${values} ]
*} wave
alter c_load = ${load}
tran ${step} ${stop} 0 ${step}
*{ charge
meas tran q_${rail} integ i(v_${node}) from=${start} to=${end}
meas tran quiet_${rail} integ i(v_${node}) from=${quiet} to=${start}
*} charge
meas tran out_begin find v(${output}) at=${start}
meas tran out_end find v(${output}) at=${end}
echo "scaline point=${index} window=${window} ${charges} out_begin=$&out_begin out_end=$&out_end"
destroy all
*} point
quit
.endc
.end
