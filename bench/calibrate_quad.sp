calibrate_quad: the whole IP with quad high and its logic from enable, then vtune driven to 0.2 and 1.0 V
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/band_select_logic.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.include $ROOT/bench/calibrate_fixture.sp
.include $ROOT/bench/quad_kick.sp

.options klu

* 26 MHz reference through 50 ohm, whose timing hyalo/calibrate_post.py reads from this line
vref ref_src 0 pulse 0 {vdd} 10n 100p 100p 19.13n 38.46n
rref ref_src ref_clk 50

* quad mode, set before enable
vquad quad 0 {vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n lo_q_p lo_q_n hyalo
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load
xkick xdut.xquad.i_p quad_kick delay=12n

* the calibrate bench's tolerance, for the same reasons
.option reltol=1e-3

.control
save v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 5p 1.59u 0 5p
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
