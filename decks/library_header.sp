* scaline header of a second simulation, from the written library: models, supplies, netlist, cell and options
${models}
.temp ${temp}
.option seed=1
*{ supply
v_${node} ${node} 0 ${volts}
*} supply
.include "${netlist}"
xdut ${ports} ${cell}
.option gmin=${gmin} reltol=${reltol} abstol=1e-16 vntol=1e-9 itl1=2000 itl2=200 itl4=100 itl6=200
