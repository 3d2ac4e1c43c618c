tank: eight bands at vtune 0.2, 0.6 and 1.0 V in one transient
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.include $ROOT/bench/core_copies.sp

vdd vdd 0 {vdd}
iref vdd iref 50u
ven en_src 0 {vdd}
ren en_src en 1k

* loop filter output, 20 ohm and 20 pF
vtune_dc vt_src 0 0.2
vtune_mid vt_mid vt_src pulse 0 0.4 32n 100p 100p 23.8n 36n
vtune_top vt_top vt_mid pulse 0 0.4 44n 100p 100p 11.8n 36n
rtune vt_top vtune 20
ctune vtune 0 20p
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20

* bank bits through logic-like cells, one band per 36 ns from 20 ns
vb0 b0_src 0 pulse 0 {vdd} 56n 100p 100p 35.8n 72n
vb1 b1_src 0 pulse 0 {vdd} 92n 100p 100p 71.8n 144n
vb2 b2_src 0 pulse 0 {vdd} 164n 100p 100p 143.8n 288n
xcell0 band0 b0_src vdd 0 sg13g2_buf_1
xcell1 band1 b1_src vdd 0 sg13g2_buf_1
xcell2 band2 b2_src vdd 0 sg13g2_buf_1
vhold hold 0 0
vdiv_en div_en 0 0
* calibrate mode, so that the bias filters are bypassed
vdone done 0 0
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise
xtail_copy xdut.xcore.common xdut.tail_gate xdut.tail_source tail_copy

.control
op
let tail_vds = v(xdut.xcore.common) - v(xdut.tail_source)
echo "tail_vdsat_op = $&@n.xtail_copy.xm.nsg13_lv_nmos[vdss]"
echo "tail_vds_op = $&tail_vds"

* tail current from the degeneration coil, which stays a schematic
let tail_ids = i(l.xdut.xdegen.l1) + @r.xdut.xdegen.rp[i]
let tail_copy_error = 100 * abs(@n.xtail_copy.xm.nsg13_lv_nmos[ids] / tail_ids - 1)
echo "tail_copy_error_pct = $&tail_copy_error"

* idle the copy so that it leaves the transient's time steps alone
alter @e.xtail_copy.edrain[gain] = 0
alter @e.xtail_copy.egate[gain] = 0
alter @e.xtail_copy.esource[gain] = 0

let buffer_margin = 1000 * (@n.xdut.xbuf.xtail.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xtail.nsg13_lv_nmos[vdss])
echo "buffer_tail_margin_mv = $&buffer_margin"
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.common) v(xdut.tail_source) v(vtune) v(lo_p)
tran 5p 308n 0 5p
set wr_singlescale
set wr_vecnames
wrdata tank.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.common) v(xdut.tail_source) v(vtune) v(lo_p)
.endc
.end
