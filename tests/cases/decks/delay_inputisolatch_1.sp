* scaline delay, slew and internal energy (transient): sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->Q rise D=1 at tt_025C_1v80
MODELS
.temp 25
.option seed=1
.param VGND=0 VNB=0 VPB=1.8 VPWR=1.8
v_vgnd vgnd 0 {VGND}
v_vnb vnb 0 {VNB}
v_vpb vpb 0 {VPB}
v_vpwr vpwr 0 {VPWR}
.include "NETLIST"
xdut d sleep_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
.param lo_D={VGND} hi_D={VPWR}
.csparam lo_D={lo_D}
.csparam hi_D={hi_D}
.param lo_SLEEP_B={VGND} hi_SLEEP_B={VPWR}
.csparam lo_SLEEP_B={lo_SLEEP_B}
.csparam hi_SLEEP_B={hi_SLEEP_B}
.param lo_Q={VGND} hi_Q={VPWR}
.csparam lo_Q={lo_Q}
.csparam hi_Q={hi_Q}
v_d_n d_n 0 pwl(0 0 1 0)
b_d d_drive 0 v=lo_D+v(d_n)*(hi_D-lo_D)
v_d_in d_drive d 0
v_sleep_b_n sleep_b_n 0 pwl(0 0 1 0)
b_sleep_b sleep_b_drive 0 v=lo_SLEEP_B+v(sleep_b_n)*(hi_SLEEP_B-lo_SLEEP_B)
v_sleep_b_in sleep_b_drive sleep_b 0
c_q q 0 1f
.param mid_rise_D={lo_D+0.5*(hi_D-lo_D)}
.csparam mid_rise_D={mid_rise_D}
.param mid_fall_D={lo_D+0.5*(hi_D-lo_D)}
.csparam mid_fall_D={mid_fall_D}
.param low_rise_D={lo_D+0.2*(hi_D-lo_D)}
.csparam low_rise_D={low_rise_D}
.param high_rise_D={lo_D+0.8*(hi_D-lo_D)}
.csparam high_rise_D={high_rise_D}
.param low_fall_D={lo_D+0.2*(hi_D-lo_D)}
.csparam low_fall_D={low_fall_D}
.param high_fall_D={lo_D+0.8*(hi_D-lo_D)}
.csparam high_fall_D={high_fall_D}
.param mid_rise_SLEEP_B={lo_SLEEP_B+0.5*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam mid_rise_SLEEP_B={mid_rise_SLEEP_B}
.param mid_fall_SLEEP_B={lo_SLEEP_B+0.5*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam mid_fall_SLEEP_B={mid_fall_SLEEP_B}
.param low_rise_SLEEP_B={lo_SLEEP_B+0.2*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam low_rise_SLEEP_B={low_rise_SLEEP_B}
.param high_rise_SLEEP_B={lo_SLEEP_B+0.8*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam high_rise_SLEEP_B={high_rise_SLEEP_B}
.param low_fall_SLEEP_B={lo_SLEEP_B+0.2*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam low_fall_SLEEP_B={low_fall_SLEEP_B}
.param high_fall_SLEEP_B={lo_SLEEP_B+0.8*(hi_SLEEP_B-lo_SLEEP_B)}
.csparam high_fall_SLEEP_B={high_fall_SLEEP_B}
.param mid_rise_Q={lo_Q+0.5*(hi_Q-lo_Q)}
.csparam mid_rise_Q={mid_rise_Q}
.param mid_fall_Q={lo_Q+0.5*(hi_Q-lo_Q)}
.csparam mid_fall_Q={mid_fall_Q}
.param low_rise_Q={lo_Q+0.2*(hi_Q-lo_Q)}
.csparam low_rise_Q={low_rise_Q}
.param high_rise_Q={lo_Q+0.8*(hi_Q-lo_Q)}
.csparam high_rise_Q={high_rise_Q}
.param low_fall_Q={lo_Q+0.2*(hi_Q-lo_Q)}
.csparam low_fall_Q={low_fall_Q}
.param high_fall_Q={lo_Q+0.8*(hi_Q-lo_Q)}
.csparam high_fall_Q={high_fall_Q}
.option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 itl1=100 itl2=50 itl4=10
.control
save all @c_q[i]
alter @v_sleep_b_n[pwl] = [ 0 1 2e-10 1 2.1e-10 0 1.02e-09 0 1.02833e-09 0.5 1.03667e-09 1 1 1 ]
alter @v_d_n[pwl] = [ 0 0 6e-10 0 6.1e-10 1 1 1 ]
alter c_q = 5e-16
tran 2.62917e-12 2.05167e-09 0 2.62917e-12
meas tran delay trig v(sleep_b) val=$&mid_rise_SLEEP_B rise=1 td=1e-09 targ v(q) val=$&mid_rise_Q rise=1 td=1e-09
meas tran t_reference when v(sleep_b)=$&mid_rise_SLEEP_B rise=1 td=1e-09
meas tran t_first when v(q)=$&low_rise_Q rise=1 td=1e-09
meas tran t_second when v(q)=$&high_rise_Q rise=1 td=1e-09
meas tran begin_level find v(q) at=1.02e-09
meas tran q_VGND integ i(v_vgnd) from=1e-09 to=2.04904e-09
meas tran q_VNB integ i(v_vnb) from=1e-09 to=2.04904e-09
meas tran q_VPB integ i(v_vpb) from=1e-09 to=2.04904e-09
meas tran q_VPWR integ i(v_vpwr) from=1e-09 to=2.04904e-09
meas tran end_Q find v(q) at=2.04904e-09
wrdata wave_0 @c_q[i] v(q)
echo "scaline point=0 delay=$&delay t_reference=$&t_reference t_first=$&t_first t_second=$&t_second begin_level=$&begin_level window=1.04904e-09 q_VGND=$&q_VGND q_VNB=$&q_VNB q_VPB=$&q_VPB q_VPWR=$&q_VPWR end_Q=$&end_Q lo_Q=$&lo_Q hi_Q=$&hi_Q"
destroy all
alter @v_sleep_b_n[pwl] = [ 0 1 2e-10 1 2.1e-10 0 1.02e-09 0 1.12206e-09 0.5 1.22412e-09 1 1 1 ]
alter @v_d_n[pwl] = [ 0 0 6e-10 0 6.1e-10 1 1 1 ]
alter c_q = 1e-14
tran 3e-12 2.52412e-09 0 3e-12
meas tran delay trig v(sleep_b) val=$&mid_rise_SLEEP_B rise=1 td=1e-09 targ v(q) val=$&mid_rise_Q rise=1 td=1e-09
meas tran t_reference when v(sleep_b)=$&mid_rise_SLEEP_B rise=1 td=1e-09
meas tran t_first when v(q)=$&low_rise_Q rise=1 td=1e-09
meas tran t_second when v(q)=$&high_rise_Q rise=1 td=1e-09
meas tran begin_level find v(q) at=1.02e-09
meas tran q_VGND integ i(v_vgnd) from=1e-09 to=2.52112e-09
meas tran q_VNB integ i(v_vnb) from=1e-09 to=2.52112e-09
meas tran q_VPB integ i(v_vpb) from=1e-09 to=2.52112e-09
meas tran q_VPWR integ i(v_vpwr) from=1e-09 to=2.52112e-09
meas tran end_Q find v(q) at=2.52112e-09
wrdata wave_1 @c_q[i] v(q)
echo "scaline point=1 delay=$&delay t_reference=$&t_reference t_first=$&t_first t_second=$&t_second begin_level=$&begin_level window=1.52112e-09 q_VGND=$&q_VGND q_VNB=$&q_VNB q_VPB=$&q_VPB q_VPWR=$&q_VPWR end_Q=$&end_Q lo_Q=$&lo_Q hi_Q=$&hi_Q"
destroy all
quit
.endc
.end
