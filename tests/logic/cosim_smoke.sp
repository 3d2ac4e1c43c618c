band-select logic co-simulation smoke test

.param div_freq=535e6
.param target_word=163
.param ref_freq=26e6

.include $ROOT/bench/band_select_logic.sp

vdd vdd 0 {vdd}

* outside world
vref ref_source 0 pulse(0 {vdd} 0 100p 100p {0.5/ref_freq-100p} {1/ref_freq})
rref ref_source ref_clk 1k
ven en_source 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
ren en_source en 1k
vdiv div_source 0 pulse(0 {vdd} 0 100p 100p {0.5/div_freq-100p} {1/div_freq})
rdiv div_source div_clk 200

* target word
vt0 t0 0 {vdd*(floor(target_word/1)-2*floor(target_word/2))}
vt1 t1 0 {vdd*(floor(target_word/2)-2*floor(target_word/4))}
vt2 t2 0 {vdd*(floor(target_word/4)-2*floor(target_word/8))}
vt3 t3 0 {vdd*(floor(target_word/8)-2*floor(target_word/16))}
vt4 t4 0 {vdd*(floor(target_word/16)-2*floor(target_word/32))}
vt5 t5 0 {vdd*(floor(target_word/32)-2*floor(target_word/64))}
vt6 t6 0 {vdd*(floor(target_word/64)-2*floor(target_word/128))}
vt7 t7 0 {vdd*(floor(target_word/128)-2*floor(target_word/256))}

xlogic vdd 0 ref_clk en div_clk t0 t1 t2 t3 t4 t5 t6 t7
+ band0 band1 band2 hold div_en done band_select_logic

* next-stage inputs, estimate
cband0 band0 0 5f
cband1 band1 0 5f
cband2 band2 0 5f
chold hold 0 5f
cdiv_en div_en 0 5f
cdone done 0 5f

.control
save v(ref_clk) v(en) v(band0) v(band1) v(band2) v(hold) v(div_en) v(done)
tran 100p 1.55u
meas tran en_time when v(en)=0.6 rise=1
meas tran first_edge when v(ref_clk)=0.6 rise=1 td=en_time
meas tran hold_time when v(hold)=0.6 rise=1
meas tran done_time when v(done)=0.6 rise=1
meas tran ref_period trig v(ref_clk) val=0.6 rise=2 targ v(ref_clk) val=0.6 rise=3
meas tran hold_search min v(hold) from=250n to=1.4u
meas tran div_en_search min v(div_en) from=250n to=1.4u
meas tran hold_end find v(hold) at=1.52u
meas tran div_en_end find v(div_en) at=1.52u
meas tran band0_end find v(band0) at=1.52u
meas tran band1_end find v(band1) at=1.52u
meas tran band2_end find v(band2) at=1.52u
meas tran band0_early max v(band0) from=10n to=95n
meas tran band1_early max v(band1) from=10n to=95n
meas tran band2_early max v(band2) from=10n to=95n
meas tran hold_early max v(hold) from=10n to=95n
meas tran div_en_early max v(div_en) from=10n to=95n
meas tran done_early max v(done) from=10n to=95n
let done_edges = 1 + (done_time - first_edge) / ref_period
let done_cycles = (done_time - en_time) / ref_period
let hold_edges = 1 + (hold_time - first_edge) / ref_period
let band = (band0_end gt 0.6) + 2*(band1_end gt 0.6) + 4*(band2_end gt 0.6)
let band_before_en = (band0_early gt 0.6) + (band1_early gt 0.6) + (band2_early gt 0.6)
let high_before_en = band_before_en + (hold_early gt 0.6) + (div_en_early gt 0.6) + (done_early gt 0.6)
echo "done_edges = $&done_edges"
echo "done_cycles = $&done_cycles"
echo "hold_edges = $&hold_edges"
echo "band = $&band"
echo "high_before_en = $&high_before_en"
echo "hold_search = $&hold_search"
echo "div_en_search = $&div_en_search"
echo "hold_end = $&hold_end"
echo "div_en_end = $&div_en_end"
.endc
.end
