op: the core's stack at its operating point
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/core_copies.sp

.options klu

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
* run mode, as after calibration
vdone done 0 {vdd}
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1
xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load

* tail and xmn1 copies
xtail_copy xdut.xopen.xcore.common xdut.xopen.tail_gate xdut.xopen.tail_source tail_copy
xnmos_copy xdut.tank_p xdut.xopen.xcore.gate_n1 xdut.xopen.xcore.common nmos_pair_copy

.control
op

* tail current from the degeneration coil, which stays a schematic
let tail_ids = i(l.xdut.xopen.xdegen.l1) + @r.xdut.xopen.xdegen.rp[i]
let tail_current = 1000 * tail_ids

* saturation voltages from the copies
let tail_vds = v(xdut.xopen.xcore.common) - v(xdut.xopen.tail_source)
let pair_vds = v(xdut.tank_p) - v(xdut.xopen.xcore.common)
let tail_margin = 1000 * (tail_vds - @n.xtail_copy.xm.nsg13_lv_nmos[vdss])
let pair_margin = 1000 * (pair_vds - @n.xnmos_copy.xm.nsg13_lv_nmos[vdss])

* each pair device carries half the tail current at the balanced operating point
let tail_copy_error = 100 * abs(@n.xtail_copy.xm.nsg13_lv_nmos[ids] / tail_ids - 1)
let pair_copy_error = 100 * abs(2 * @n.xnmos_copy.xm.nsg13_lv_nmos[ids] / tail_ids - 1)

let common_mode = v(xdut.tank_p)
let common_source = v(xdut.xopen.xcore.common)
echo "tail_margin_dc_mv = $&tail_margin"
echo "pair_margin_dc_mv = $&pair_margin"
echo "tail_current_ma = $&tail_current"
echo "tank_common_mode_v = $&common_mode"
echo "common_source_v = $&common_source"
echo "tail_copy_error_pct = $&tail_copy_error"
echo "pair_copy_error_pct = $&pair_copy_error"

* vvar below vdd in run mode, from the varactor gates' leakage through its 2 Mohm, largest at
* the bottom of vtune
let vvar_drop_06 = 1000 * (v(vdd) - v(xdut.xopen.vvar))
set drop_06 = $&vvar_drop_06
alter vtune_src dc = 0.2
op
let vvar_drop_06 = $drop_06
let vvar_drop_02 = 1000 * (v(vdd) - v(xdut.xopen.vvar))
let vvar_drop = (vvar_drop_02 gt vvar_drop_06) * vvar_drop_02 + (vvar_drop_02 le vvar_drop_06) * vvar_drop_06
echo "vvar_drop_mv = $&vvar_drop"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
