calibrate_powerup: the whole IP with its logic from a cold supply, en 2 us after vdd, then vtune driven to 0.2 and 1.0 V
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/band_select_logic.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/tank_noise.sp

.options klu

* supply and reference current rise together over 100 ns
vdd vdd 0 pwl 0 0 100n {vdd}
iref vdd iref pwl 0 0 100n 50u

* enable 2 us after the supply, through 1 kohm
ven en_src 0 pwl 0 0 2.1u 0 2.1001u {vdd}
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
vpump pump_src 0 pwl 0 1.0 3.54u 1.0 3.541u 0.2 3.61u 0.2 3.611u 1.0
spump pump_src vtune pump_on 0 pump
vpump_on pump_on 0 pwl 0 1 2.099u 1 2.1u 0 3.544u 0 3.545u 1
.model pump sw vt=0.5 vh=0.1 ron=50 roff=1e12

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xlogic vdd 0 ref_clk en div_out t0 t1 t2 t3 t4 t5 t6 t7 band0 band1 band2 hold div_en done band_select_logic
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise delay=2.102u

* reltol 1e-3 takes the run from about 18 to under 11 cpu minutes; frequencies here
* are read over 13 ns or more and carry tens of MHz of spare, so the looser tolerance
* is kept to this bench
.option reltol=1e-3

.control
save v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell)
tran 5p 3.68u 0 5p
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(lo_p) v(done) v(en) v(vtune) v(band0) v(band1) v(band2) i(vdd) v(xlogic.div_clk_cell)
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
