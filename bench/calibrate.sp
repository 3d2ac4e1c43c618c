calibrate: the whole IP with its logic from enable, then vtune driven to 0.2 and 1.0 V
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/band_select_logic.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp
.include $ROOT/bench/quad_kick.sp

.param quad=0

.options klu

vdd vdd 0 {vdd}
iref vdd iref 50u

* enable at 10 ns through 1 kohm
ven en_src 0 pwl 0 0 10n 0 10.1n {vdd}
ren en_src en 1k

* 26 MHz reference through 50 ohm
vref ref_src 0 pulse 0 {vdd} 10n 100p 100p 19.13n 38.46n
rref ref_src ref_clk 50

* target word 165
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt6 t6 0 0
vt7 t7 0 {vdd}

* 0.6 V reference through 20 ohm
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20
ccal vcal 0 1n

* pll loop filter at its largest, 100 pF, left at 1.0 V by an earlier lock; the
* charge pump stands apart while hold is high and drives 0.2 then 1.0 V after done
ctune vtune 0 100p
vpump pump_src 0 pwl 0 1.0 1.45u 1.0 1.451u 0.2 1.52u 0.2 1.521u 1.0
spump pump_src vtune pump_on 0 pump
vpump_on pump_on 0 pwl 0 1 9n 1 10n 0 1.454u 0 1.455u 1
.model pump sw vt=0.5 vh=0.1 ron=50 roff=1e12

* quadrature mode, set before enable
vquad quad 0 {quad*vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n lo_q_p lo_q_n hyalo
xlogic vdd 0 ref_clk en div_out t0 t1 t2 t3 t4 t5 t6 t7 band0 band1 band2 hold div_en done band_select_logic
xload lo_p lo_n 0 lo_load
xload_i lo_i_p lo_i_n 0 lo_load
xload_q lo_q_p lo_q_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise delay=12n
* the quadrature divider's start, in quad mode alone
xkick xdut.xopen.xquad.i_p quad_kick delay=12n current={20u*quad}

* reltol 1e-3 takes the run from about 18 to under 11 cpu minutes; frequencies here
* are read over 13 ns or more and carry tens of MHz of spare, so the looser tolerance
* is kept to this bench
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
