* ${cell} slew check
*< library_header.sp: models, supplies, netlist, cell and options, from the written library
*{ source
${line}
*} source
.control
tran ${step} ${stop} 0 ${step}
meas tran t_low when v(x)=${low} rise=1 td=${start}
meas tran t_high when v(x)=${high} rise=1 td=${start}
echo "scaline point=0 t_low=$&t_low t_high=$&t_high"
quit
.endc
.end
