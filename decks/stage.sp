* ${cell} stage reference: ${instance} at ${corner}, into its net and into a lumped load
*< library_header.sp: models, supplies, netlist, cell and options, from the written library
* the delay decks' integration and tolerances, over the header's: with trapezoidal steps and the header's
* abstol, isobufsrc_8 with both inputs high stalls at its first time step
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17
* a second copy of the driver on the same inputs, into the lumped load
xlumped ${lumped_ports} ${cell}
*{ input
v_${node}_in ${node} 0 pwl(0 0 1 0)
*} input
* the net as the SPEF holds it
*{ resistor
r_${number} ${first} ${second} ${ohms}
*} resistor
*{ capacitor
c_wire_${number} ${node} 0 ${farads}
*} capacitor
*{ receiver
c_pin_${number} ${node} 0 1f
*} receiver
c_lumped ${lumped_node} 0 1f
.control
*{ point
*{ wave
alter @v_${node}_in[pwl] = [ ${values} ]
*} wave
*{ pin_load
alter c_pin_${number} = ${farads}
*} pin_load
alter c_lumped = ${lumped}
tran ${step} ${stop} 0 ${step}
meas tran t_input when v(${pin})=${level_in} ${edge_in}=1 td=${start}
*{ crossing
meas tran ${name} when v(${node})=${level} ${edge_out}=1 td=${start}
*} crossing
echo "scaline point=${index} t_input=$&t_input ${names}"
destroy all
*} point
quit
.endc
.end
