* scaline rail bindings (sweeps of each input, each rail raised in turn): ${cell} at ${corner}
${models}
.temp ${temp}
.option seed=1
*{ rails
.param ${values}
*{ rail
v_${node} ${node} 0 {${name}}
*} rail
*} rails
.include "${netlist}"
xdut ${ports} ${cell}
*{ driver
v_${node}_in ${node} 0 ${wave}
*} driver
*{ load
c_${node} ${node} 0 1f
*} load
.option gmin=1e-12 abstol=1e-13 vntol=1e-7 itl1=1000 itl2=200 itl4=10
.control
*{ sweep
*{ setting
alterparam ${name}=${volts}
*} setting
reset
*{ side
alter v_${node}_in dc = ${volts}
*} side
dc v_${swept}_in ${start} ${stop} ${step}
let count = length(v(${output}))
let first = v(${output})[0]
let last = v(${output})[count-1]
let mid = (first+last)/2
meas dc cross when v(${output})=$&mid cross=1
echo "scaline point=${index} cross=$&cross first=$&first last=$&last"
destroy all
*} sweep
*{ ramp
*{ setting
alterparam ${name}=${volts}
*} setting
reset
*{ stored
alter @v_${node}_in[pwl] = ${wave}
*} stored
*{ side
alter @v_${node}_in[pwl] = [ 0 ${volts} 1 ${volts} ]
*} side
alter @v_${swept}_in[pwl] = ${wave}
tran ${step} ${stop} 0 ${step}
meas tran first find v(${output}) at=${ramp_start}
meas tran last find v(${output}) at=${ramp_end}
let mid = (first+last)/2
meas tran moved when v(${output})=$&mid cross=1 from=${ramp_start}
meas tran cross find v(${swept}) at=$&moved
echo "scaline point=${index} cross=$&cross first=$&first last=$&last"
destroy all
*} ramp
quit
.endc
.end
