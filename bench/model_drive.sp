model drive: the top without its coil in band 0, driven across the tank by a sine and its third harmonic
.include $ROOT/circuit/hyalo_open.sp
.include $ROOT/bench/top_fixture.sp

* swing and third are differential peaks, phase is the third harmonic's in degrees of a sine
.param tune=0.6 swing=0.888 f=2.14e9 third=0 phase=90 stop=80n
.csparam step={1 / f / 64}
.csparam stop={stop}

.options klu

vdd vdd 0 {vdd}
vdone done 0 0
vtune_src vtune_s 0 {tune}
vband0 band0_s 0 0
vband1 band1_s 0 0
vband2 band2_s 0 0

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done 0 tank_p tank_n hyalo_open
* the quadrature divider's stopped clock buffer, as in the top that the benches simulate
xquad_input vdd 0 tank_p tank_n quad_input_stopped

* drive with its common mode free: the fundamental, as a cosine, in series with the third harmonic
vdrive_p tank_p third_p dc 0 sin(0 {swing / 2} {f} 0 0 90)
vdrive_n tank_n third_n dc 0 sin(0 {-swing / 2} {f} 0 0 90)
vthird_p third_p common_mode dc 0 sin(0 {third / 2} {3 * f} 0 0 {phase})
vthird_n third_n common_mode dc 0 sin(0 {-third / 2} {3 * f} 0 0 {phase})

.control
save v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
.endc
.end
