settle: frequency at the first count window against its settled value, from vtune 1.0 V and 0.2 V
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.param start_tune=1.0

.options klu

* the logic's sequence at its earliest: hold 2 reference cycles after en, the msb 3 cycles
* later, and the first window one cycle after that (38.46 ns cycles, en at 10 ns)
.param t_en=10n t_hold=86.9n t_band=202.3n

vdd vdd 0 {vdd}
iref vdd iref 50u

ven en_src 0 pwl 0 0 {t_en} 0 {t_en + 100p} {vdd}
ren en_src en 1k
vhold_cmd hold_cmd 0 pwl 0 0 {t_hold} 0 {t_hold + 100p} {vdd}
xhold hold hold_cmd vdd 0 sg13g2_buf_1
vband_cmd band_cmd 0 pwl 0 0 {t_band} 0 {t_band + 100p} {vdd}
xband2 band2 band_cmd vdd 0 sg13g2_buf_1
vlow low 0 0
xband0 band0 low vdd 0 sg13g2_buf_1
xband1 band1 low vdd 0 sg13g2_buf_1
* calibrate mode; the divider does not load the tank and stays off to save run time
vdone done 0 0
vdiv_en div_en 0 0
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

* 0.6 V reference through 20 ohm
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20
ccal vcal 0 1n

* loop filter at its largest, left at start_tune by the charge pump, which stands apart from en on
ctune vtune 0 100p
vpump pump_src 0 {start_tune}
spump pump_src vtune pump_on 0 pump
vpump_on pump_on 0 pwl 0 1 {t_en - 1n} 1 {t_en} 0
.model pump sw vt=0.5 vh=0.1 ron=50 roff=1e12

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise delay=10n

.control
save v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(en) v(xdut.xopen.vgn) v(xdut.xopen.tail_gate) v(xdut.xopen.xcore.gate_v1) v(xdut.xopen.xcore.gate_n1)
set wr_singlescale
set wr_vecnames
foreach tune 1.0 0.2
  alterparam start_tune = $tune
  reset
  * 10 ps steps read every frequency about 0.3 % low, alike in both windows, so their difference stands
  tran 10p 410n 0 10p
  wrdata settle_$tune v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(en) v(xdut.xopen.vgn) v(xdut.xopen.tail_gate) v(xdut.xopen.xcore.gate_v1) v(xdut.xopen.xcore.gate_n1)
end
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
