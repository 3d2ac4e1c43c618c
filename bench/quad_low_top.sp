quad_low_top: the top with quad tied low against the whole top with quad low, at the operating point
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp

* each top on its own supply and reference, in run mode at band 4 and vtune 0.6 V
vwhole vdd_whole 0 {vdd}
vlow vdd_low 0 {vdd}
iref_whole vdd_whole iref_whole 50u
iref_low vdd_low iref_low 50u
ven en 0 {vdd}
vtune_src vtune 0 0.6
vcal vcal 0 0.6
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 {vdd}
vhold hold 0 0
vdiv_en div_en 0 0
vdone done 0 {vdd}

xwhole vdd_whole 0 en iref_whole vtune vcal lo_p_whole lo_n_whole band0 band1 band2 hold div_en div_out_whole done 0
+ lo_i_p lo_i_n lo_q_p lo_q_n hyalo
xlow vdd_low 0 en iref_low vtune vcal lo_p_low lo_n_low band0 band1 band2 hold div_en div_out_low done hyalo_quad_low
xload_whole lo_p_whole lo_n_whole 0 lo_load
xload_low lo_p_low lo_n_low 0 lo_load
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load
xdiv_whole div_cell_whole div_out_whole vdd_whole 0 sg13g2_buf_1
xdiv_low div_cell_low div_out_low vdd_low 0 sg13g2_buf_1

* a unit current across each tank gives its impedance
iwhole xwhole.tank_n xwhole.tank_p dc 0 ac 1
ilow xlow.tank_n xlow.tank_p dc 0 ac 1

.control
set num_threads=1
op
let current_difference = 1e6 * abs(i(vlow) - i(vwhole))
echo "current_difference_ua = $&current_difference"

ac lin 1 2.14e9 2.14e9
let omega = 2 * pi * 2.14e9
let c_whole = imag(1 / (v(xwhole.tank_p) - v(xwhole.tank_n))) / omega
let c_low = imag(1 / (v(xlow.tank_p) - v(xlow.tank_n))) / omega
let difference_af = 1e18 * (c_whole - c_low)
echo "capacitance_difference_af = $&difference_af"
* the tank's 1.84 pF at 2.14 GHz, from its 3 nH
let step = -2140 * (c_whole - c_low) / (2 * 1.8436e-12)
let step_abs = abs(step)
echo "step_mhz = $&step"
echo "step_abs_mhz = $&step_abs"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
