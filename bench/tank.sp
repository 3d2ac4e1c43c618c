tank: eight bands at vtune 0.2, 0.6 and 1.0 V, one transient per vtune
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.include $ROOT/bench/core_copies.sp
.param tune=0.2

.options klu

* band schedule, the same in hyalo/tank_post.py. The first window opens at 80 ns because
* after the start the frequency still rises with about 20 ns at the slow corner.
.param first=80n window=14n settle=30n
.param band_step={window + settle}
.param first_switch={first + window}

vdd vdd 0 {vdd}
iref vdd iref 50u
ven en_src 0 {vdd}
ren en_src en 1k

* loop filter output, 20 ohm and 20 pF
vtune_src vt_src 0 {tune}
rtune vt_src vtune 20
ctune vtune 0 20p
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20

* bank bits through logic-like cells, band 0 until the first switch, then one band a step
vb0 b0_src 0 pulse 0 {vdd} {first_switch} 100p 100p {band_step - 100p} {2 * band_step}
vb1 b1_src 0 pulse 0 {vdd} {first_switch + band_step} 100p 100p {2 * band_step - 100p} {4 * band_step}
vb2 b2_src 0 pulse 0 {vdd} {first_switch + 3 * band_step} 100p 100p {4 * band_step - 100p} {8 * band_step}
xcell0 band0 b0_src vdd 0 sg13g2_buf_1
xcell1 band1 b1_src vdd 0 sg13g2_buf_1
xcell2 band2 b2_src vdd 0 sg13g2_buf_1
vhold hold 0 0
vdiv_en div_en 0 0
* calibrate mode, so that the bias filters are bypassed and the bias settles in tens of ns
vdone done 0 0
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise
xtail_copy xdut.xopen.xcore.common xdut.xopen.tail_gate xdut.xopen.tail_source tail_copy

.control
set num_threads=1
op
let tail_vds = v(xdut.xopen.xcore.common) - v(xdut.xopen.tail_source)
echo "tail_vdsat_op = $&@n.xtail_copy.xm.nsg13_lv_nmos[vdss]"
echo "tail_vds_op = $&tail_vds"

* tail current from the degeneration coil, which stays a schematic
let tail_ids = i(l.xdut.xopen.xdegen.l1) + @r.xdut.xopen.xdegen.rp[i]
let tail_copy_error = 100 * abs(@n.xtail_copy.xm.nsg13_lv_nmos[ids] / tail_ids - 1)
echo "tail_copy_error_pct = $&tail_copy_error"

let buffer_margin = 1000 * (@n.xdut.xopen.xbuf.xtail.nsg13_lv_nmos[vds] - @n.xdut.xopen.xbuf.xtail.nsg13_lv_nmos[vdss])
echo "buffer_tail_margin_mv = $&buffer_margin"

* eight windows, the last closing at first + 8 windows + 7 settles
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.common) v(xdut.xopen.tail_source) v(vtune)
set wr_singlescale
set wr_vecnames
foreach t 0.2 0.6 1.0
  alterparam tune = $t
  reset

  * idle the copy so that it leaves the transient's time steps alone; reset restores its gains
  alter @e.xtail_copy.edrain[gain] = 0
  alter @e.xtail_copy.egate[gain] = 0
  alter @e.xtail_copy.esource[gain] = 0

  tran 5p 402n 0 5p
  wrdata tank_{$t}.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.common) v(xdut.xopen.tail_source) v(vtune)
  destroy all
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
