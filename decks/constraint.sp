* scaline latch constraint trials (transient, driven through ngspice's pipe mode): ${cell} ${arc} at ${corner}
*< header.sp: models, rails, netlist, cell, input drivers and output loads
*< thresholds.sp: delay and slew thresholds
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.end
*{ capture_trial
alter @v_${data}_n[pwl] = ${data_wave}
alter @v_${enable}_n[pwl] = ${enable_wave}
tran ${step} ${run_to} 0 ${step}
meas tran q_end find v(${output}) at=${stop}
meas tran q_cross when v(${output})=$&mid_${edge}_${output_pin} cross=last
echo "scaline point=0 q_end=$&q_end"
echo "scaline optional q_cross=$&q_cross"
destroy all
*} capture_trial
*{ hold_trial
alter @v_${data}_n[pwl] = ${data_wave}
alter @v_${enable}_n[pwl] = ${enable_wave}
tran ${step} ${run_to} 0 ${step}
meas tran q_far ${extreme} v(${output}) from=${lead} to=${stop}
echo "scaline point=0 q_far=$&q_far"
destroy all
*} hold_trial
