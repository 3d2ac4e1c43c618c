calibrate: the IP with quad low and its logic from enable, then vtune driven to 0.2 and 1.0 V
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/band_select_logic.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.include $ROOT/bench/calibrate_fixture.sp

.options klu

* 26 MHz reference through 50 ohm, whose timing hyalo/calibrate_post.py reads from this line
vref ref_src 0 pulse 0 {vdd} 10n 100p 100p 19.13n 38.46n
rref ref_src ref_clk 50

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low

* reltol 1e-3 takes the run from about 18 to under 11 cpu minutes; frequencies here
* are read over 13 ns or more and carry tens of MHz of spare, so the looser tolerance
* is kept to this bench
.option reltol=1e-3

.control
save v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell)
tran 5p 1.59u 0 5p
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
