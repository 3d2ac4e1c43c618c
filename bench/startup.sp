startup: enable to full lo swing in the band with the least loop gain
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp

.options klu

vdd vdd 0 {vdd}
iref vdd iref 50u
ven en_src 0 pwl 0 0 20n 0 20.1n {vdd}
ren en_src en 1k

* band 7 at vtune 0.2 V
vtune_src vt_src 0 0.2
rtune vt_src vtune 20
ctune vtune 0 20p
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20
vb b_src 0 {vdd}
xcell0 band0 b_src vdd 0 sg13g2_buf_1
xcell1 band1 b_src vdd 0 sg13g2_buf_1
xcell2 band2 b_src vdd 0 sg13g2_buf_1
vhold hold 0 0
vdiv_en div_en 0 0
* calibrate mode, as at enable
vdone done 0 0
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise delay=20n

.control
save v(lo_p) v(en) v(xdut.tank_p) v(xdut.tank_n)

* the row allows 100 ns from en to a fixed full swing, and the run ends 30 ns after that
* the figure is a time to a fixed swing, which 10 ps steps resolve
tran 10p 150n 0 10p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(lo_p) v(en) v(xdut.tank_p) v(xdut.tank_n)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
