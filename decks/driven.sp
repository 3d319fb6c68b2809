* scaline driven output current: ${title}
* each point drives one written vector into its load from the rail that the edge leaves
i_drive 0 out pwl(0 0 1 0)
c_load out 0 1f ic=0
.option reltol=1e-4 abstol=1e-15
.control
*{ point
alter @i_drive[pwl] = [ ${values} ]
alter c_load = ${farads}
alter @c_load[ic] = ${start}
tran ${step} ${stop} 0 ${step} uic
meas tran t_cross when v(out)=${level} ${edge}=1
echo "scaline point=${index} t_cross=$&t_cross"
destroy all
*} point
quit
.endc
.end
