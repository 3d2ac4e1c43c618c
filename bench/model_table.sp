model table: settled frequency and swing of every band at one vtune, in calibrate mode, one band a segment
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6

* band schedule, set by hyalo/model.py: band 0 until the first window closes, then a band a
* step. vtune stays put, because the varactor gates take about 80 ns to follow a step of 0.4 V.
.param first=110n window=14n settle=30n
.param band_step={window + settle}
.param first_switch={first + window}
.csparam stop={first_switch + 7 * band_step}

.options klu

vdd vdd 0 {vdd}
* calibrate mode, so that the bias filters are bypassed and the bias settles in tens of ns
vdone done 0 0
vtune_src vtune_s 0 {tune}
vb0 band0_s 0 pulse 0 {vdd} {first_switch} 100p 100p {band_step - 100p} {2 * band_step}
vb1 band1_s 0 pulse 0 {vdd} {first_switch + band_step} 100p 100p {2 * band_step - 100p} {4 * band_step}
vb2 band2_s 0 pulse 0 {vdd} {first_switch + 3 * band_step} 100p 100p {4 * band_step - 100p} {8 * band_step}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n

.control
save v(xdut.tank_p) v(xdut.tank_n)
tran 5p $&stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata table.txt v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
