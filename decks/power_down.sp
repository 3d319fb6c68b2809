* scaline power-down (transients with one primary rail taken to 0 V): ${cell} at ${corner}
${models}
.temp ${temp}
.option seed=1
*{ rail
v_${node} ${node} 0 pwl(0 ${volts} 1 ${volts})
*} rail
.include "${netlist}"
xdut ${ports} ${cell}
*{ driver
v_${node}_src ${node}_src 0 pwl(0 0 1 0)
v_${node}_ctl ${node}_ctl 0 pwl(0 1 1 1)
s_${node} ${node}_src ${node} ${node}_ctl 0 scaline_open
*} driver
*{ load
c_${node} ${node} 0 1f
*} load
.model scaline_open sw vt=0.5 vh=0.1 ron=1 roff=1e15
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 itl1=1000 itl4=100 itl2=50
.control
*{ point
*{ supply
alter @v_${node}[pwl] = ${wave}
*} supply
*{ input
alter @v_${node}_src[pwl] = ${wave}
alter @v_${node}_ctl[pwl] = ${control}
*} input
tran ${step} ${stop} 0 ${max_step}
*{ output
meas tran ${node}_end find v(${node}) at=${read}
*} output
echo "scaline point=${index} ${levels}"
destroy all
*} point
quit
.endc
.end
