model quad: the quadrature divider alone, driven across the tank, running and then stopped
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/quad_kick.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* swing is the differential peak; quad falls at 16 ns
.param swing=0.888 f=2.14e9
.csparam step={1 / f / 64}

.options klu

vdd vdd 0 {vdd}
iref vdd iref 50u
xref iref iref 0 0 sg13_lv_nmos w=5u l=0.3u
vquad quad_cmd 0 pwl 0 {vdd} 16n {vdd} 16.1n 0
xrun run quad_cmd vdd vdd 0 sg13g2_and2_1

* the tank's sides around its common mode, as the drives of the top hold them
vdrive_p tank_p common_mode dc 0 sin(0 {swing / 2} {f} 0 0 90)
vdrive_n tank_n common_mode dc 0 sin(0 {-swing / 2} {f} 0 0 90)
vcommon common_mode 0 0.6

xinput vdd 0 tank_p tank_n iref run run_n tail_gate clock_p clock_n quad_input
xdut vdd 0 run run_n tail_gate clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n quad_div
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load
xkick xdut.i_p quad_kick

.control
save v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
tran $&step 28n 0 $&step
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
.endc
.end
