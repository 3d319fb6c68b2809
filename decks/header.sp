* scaline deck header: models, rails, netlist, cell, input drivers and output loads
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
*{ level
.param lo_${pin}={${ground}} hi_${pin}={${power}}
.csparam lo_${pin}={lo_${pin}}
.csparam hi_${pin}={hi_${pin}}
*} level
*{ driver
v_${node}_n ${node}_n 0 ${wave}
b_${node} ${node}_drive 0 v=lo_${pin}+v(${node}_n)*(hi_${pin}-lo_${pin})
v_${node}_in ${node}_drive ${node} 0
*} driver
*{ load
c_${node} ${node} 0 1f
*} load
