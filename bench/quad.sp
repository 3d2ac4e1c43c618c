quad: quadrature divider from a tank stand-in at 2.14 GHz, running and then stopped
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/quad_kick.sp
.param fin=2.14e9

.options klu

* the block on a supply of its own, so that its current is read alone
vsup vdd 0 {vdd}
vquad_supply vdd_quad 0 {vdd}

* tank stand-in, 0.375 V peak each side around 0.6 V through 150 ohm: 0.75 V differential
* peak, below the least swing of any band at any corner
vtp tank_src_p 0 sin(0.6 0.375 {fin} 0 0 0)
vtn tank_src_n 0 sin(0.6 0.375 {fin} 0 0 180)
rtp tank_src_p tank_p 150
rtn tank_src_n tank_n 150

* reference diode of the bias block
iref vdd iref 50u
xref iref iref 0 0 sg13_lv_nmos w=5u l=0.3u

* run is quad and en through the top's and2. quad falls at 20 ns, and the stopped window opens
* 6 ns later because the input pair's gates discharge through their 20 kohm resistors in about 2 ns.
vquad quad_cmd 0 pwl 0 {vdd} 20n {vdd} 20.1n 0
ven en 0 {vdd}
xrun run quad_cmd en vdd 0 sg13g2_and2_1

xinput vdd_quad 0 tank_p tank_n iref run run_n tail_gate clock_p clock_n quad_input
xdut vdd_quad 0 run run_n tail_gate clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n quad_div
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load

* start-up kick
xkick xdut.i_p quad_kick

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(tank_p) v(tank_n) i(vtp) i(vtn) i(vquad_supply)
tran 1p 30n 0 4p
set wr_singlescale
set wr_vecnames
wrdata quad.txt v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(tank_p) v(tank_n) i(vtp) i(vtn) i(vquad_supply)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
