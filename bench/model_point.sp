model point: one band at one vtune from the operating point in calibrate mode, with a current injected into a bias node
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6 bit0=0 bit1=0 bit2=0 stop=120n
.param vgn_current=0 tail_gate_current=0 common_current=0
.csparam stop={stop}

.options klu

vdd vdd 0 {vdd}
vdone done 0 0
vtune_src vtune_s 0 {tune}
vband0 band0_s 0 {bit0 * vdd}
vband1 band1_s 0 {bit1 * vdd}
vband2 band2_s 0 {bit2 * vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xnoise xdut.tank_p xdut.tank_n tank_noise delay=1n

* injected currents, at most one of them set
ivgn 0 xdut.xopen.vgn dc {vgn_current}
itail_gate 0 xdut.xopen.tail_gate dc {tail_gate_current}
icommon 0 xdut.xopen.xcore.common dc {common_current}

.control
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.gate_n1) v(xdut.xopen.xcore.gate_n2) v(xdut.xopen.tail_gate)
tran 5p $&stop 0 5p
set wr_singlescale
set wr_vecnames
wrdata point.txt v(xdut.tank_p) v(xdut.tank_n) v(xdut.xopen.xcore.gate_n1) v(xdut.xopen.xcore.gate_n2) v(xdut.xopen.tail_gate)
.endc
.end
