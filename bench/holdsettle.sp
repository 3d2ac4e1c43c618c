hold switch settling onto 100 pF from 0.2 V and from 1.0 V
.param t_hold=10n

.options klu

vsup vdd 0 {vdd}

* hold command, an outside edge through a standard cell for each instance
vcmd cmd 0 pwl(0 0 {t_hold} 0 {t_hold + 100p} {vdd})
xcmd_low hold_low cmd vdd 0 sg13g2_buf_1
xcmd_high hold_high cmd vdd 0 sg13g2_buf_1

* external reference for each instance, 0.6 V through 20 ohm with 1 nF bypass
vref_low ref_low 0 0.6
rref_low ref_low vcal_low 20
cref_low vcal_low 0 1n
vref_high ref_high 0 0.6
rref_high ref_high vcal_high 20
cref_high vcal_high 0 1n

* loop filter capacitance, the port's maximum
cload_low tune_low 0 100p
cload_high tune_high 0 100p
.ic v(tune_low)=0.2 v(tune_high)=1.0

xhold_low vdd 0 vcal_low tune_low hold_low hold
xhold_high vdd 0 vcal_high tune_high hold_high hold

.control
save v(hold_low) v(tune_low) v(vcal_low) v(tune_high) v(vcal_high) v(vdd)
tran 0.1n 400n 0 0.1n
let half = vecmax(v(vdd)) / 2
meas tran t_rise when v(hold_low)=$&half rise=1
let t_check = t_rise + 150n
let error_low = abs(v(tune_low) - v(vcal_low))
let error_high = abs(v(tune_high) - v(vcal_high))
meas tran error_low_at find error_low at=$&t_check
meas tran error_high_at find error_high at=$&t_check
meas tran settle_low when error_low=5m fall=last
meas tran settle_high when error_high=5m fall=last
let worst_error = (error_low_at gt error_high_at) * error_low_at + (error_low_at le error_high_at) * error_high_at
let last_settle = (settle_low gt settle_high) * settle_low + (settle_low le settle_high) * settle_high
let settle_error_mv = 1e3 * worst_error
let settle_ns = 1e9 * (last_settle - t_rise)
echo "settle_error_mv = $&settle_error_mv"
echo "settle_ns = $&settle_ns"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
