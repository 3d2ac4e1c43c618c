quad_range: quadrature divider from a tank stand-in at 1.8, 2.0, 2.25 and 2.5 GHz
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/quad_kick.sp
.param fin=2.14e9

.options klu

vsup vdd 0 {vdd}

* tank stand-in at the least swing, as in the quad bench
vtp tank_src_p 0 sin(0.6 0.375 {fin} 0 0 0)
vtn tank_src_n 0 sin(0.6 0.375 {fin} 0 0 180)
rtp tank_src_p tank_p 150
rtn tank_src_n tank_n 150

iref vdd iref 50u
xref iref iref 0 0 sg13_lv_nmos w=5u l=0.3u
ven en 0 {vdd}
xrun run en en vdd 0 sg13g2_and2_1

xinput vdd 0 tank_p tank_n iref run run_n tail_gate clock_p clock_n quad_input
xdut vdd 0 run run_n tail_gate clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n quad_div
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load

* start-up kick
xkick xdut.i_p quad_kick

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
set wr_singlescale
set wr_vecnames
foreach f 1.8e9 2.0e9 2.25e9 2.5e9
  alterparam fin = $f
  reset
  tran 1p 13n 0 4p
  wrdata quad_range_{$f}.txt v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
  destroy all
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
