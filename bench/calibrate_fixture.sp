* surroundings of the analog top in the calibrate decks, which add the reference vref and the top

vdd vdd 0 {vdd}
iref vdd iref 50u

* enable at 10 ns through 1 kohm
ven en_src 0 pwl 0 0 10n 0 10.1n {vdd}
ren en_src en 1k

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

xlogic vdd 0 ref_clk en div_out t0 t1 t2 t3 t4 t5 t6 t7 band0 band1 band2 hold div_en done band_select_logic
xload lo_p lo_n 0 lo_load
xnoise xdut.tank_p xdut.tank_n tank_noise delay=12n
