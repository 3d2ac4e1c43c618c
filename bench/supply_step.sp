supply step: a step of vdd in run mode, one band at one vtune
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6 bit0=0 bit1=0 bit2=0
.param done_at=90n step_at=140n step=0.04 edge=1n stop=250n
.csparam stop={stop}

.options klu

* the VCO starts in calibrate mode, as in the IP, so that the varactor gates' charge at
* start-up goes to vdd through the bypass rather than onto vvar's filter
vdd vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at + edge} {vdd + step})
vdone done 0 pwl(0 0 {done_at} 0 {done_at + 100p} {vdd})
vtune_src vtune_s 0 {tune}
vband0 band0_s 0 {bit0 * vdd}
vband1 band1_s 0 {bit1 * vdd}
vband2 band2_s 0 {bit2 * vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n

* the gates are saved for the model's carrier point, the calibrate-mode start of its step
.control
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.gate_n1) v(xdut.xopen.xcore.gate_n2) v(xdut.xopen.tail_gate)
tran 5p $&stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata step.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.gate_n1) v(xdut.xopen.xcore.gate_n2) v(xdut.xopen.tail_gate)
.endc
.end
