* ${cell} delay playback
*< library_header.sp: models, supplies, netlist, cell and options, from the written library
*{ input
v_${node}_in ${node} 0 pwl(0 0 1 0)
*} input
*{ output_load
c_load_${node} ${node} 0 1f
*} output_load
.control
*{ point
*{ wave
alter @v_${node}_in[pwl] = [ ${values} ]
*} wave
alter c_load_${output} = ${load}
tran ${step} ${stop} 0 ${step}
meas tran delay trig v(${pin}) val=${level_in} td=${start} ${edge_in}=1 targ v(${output}) val=${level_out} td=${start} ${edge_out}=1
echo "scaline point=${index} delay=$&delay"
destroy all
*} point
quit
.endc
.end
