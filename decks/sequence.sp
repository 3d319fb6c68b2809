* scaline latch sequences (transient, the level of each output at the end of every step): ${cell} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*< thresholds.sp: delay and slew thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.control
*{ point
*{ input
alter @v_${node}_n[pwl] = ${wave}
*} input
tran ${step} ${stop} 0 ${step}
*{ reading
*{ output
meas tran ${node}_${number} find v(${node}) at=${end}
meas tran ${node}_min_${number} min v(${node}) from=${start} to=${end}
meas tran ${node}_max_${number} max v(${node}) from=${start} to=${end}
*} output
*} reading
echo "scaline point=${index} ${names} ${levels}"
destroy all
*} point
quit
.endc
.end
