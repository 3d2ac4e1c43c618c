supply sine: a sine on vdd in run mode, one band at one vtune
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6 bit0=0 bit1=0 bit2=0
.param done_at=90n sine_at=140n amplitude=0.02 fm=1e6 stop=2.64u
.csparam stop={stop}

.options klu

* calibrate mode first, as in supply_step.sp
vdd vdd 0 dc {vdd} sin({vdd} {amplitude} {fm} {sine_at})
vdone done 0 pwl(0 0 {done_at} 0 {done_at + 100p} {vdd})
vtune_src vtune_s 0 {tune}
vband0 band0_s 0 {bit0 * vdd}
vband1 band1_s 0 {bit1 * vdd}
vband2 band2_s 0 {bit2 * vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n

.control
save v(xdut.tank_p) v(xdut.tank_n)
tran 5p $&stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
