op: the core's stack at its operating point
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp

vdd vdd 0 {vdd}
iref vdd iref 50u
ven en 0 {vdd}
vtune_src vtune 0 0.6
vcal vcal 0 0.6
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vhold hold 0 0
vdiv_en div_en 0 0
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1
xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out hyalo
xload lo_p lo_n 0 lo_load

.control
op
let tail_margin = 1000 * (@n.xdut.xcore.xtail.nsg13_lv_nmos[vds] - @n.xdut.xcore.xtail.nsg13_lv_nmos[vdss])
let pair_margin = 1000 * (@n.xdut.xcore.xmn1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmn1.nsg13_lv_nmos[vdss])
let tail_current = 1000 * @n.xdut.xcore.xtail.nsg13_lv_nmos[ids]
let common_mode = v(xdut.tank_p)
let common_source = v(xdut.xcore.common)
echo "tail_margin_dc_mv = $&tail_margin"
echo "pair_margin_dc_mv = $&pair_margin"
echo "tail_current_ma = $&tail_current"
echo "tank_common_mode_v = $&common_mode"
echo "common_source_v = $&common_source"
.endc
.end
