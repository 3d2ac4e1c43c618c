powerup: the bias filters from a cold supply with en low, until the tail gate, vgn and vvar hold within 1 mV
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp

.options klu

* supply and reference current rise together over 100 ns
vdd vdd 0 pwl 0 0 100n {vdd}
iref vdd iref pwl 0 0 100n 50u

ven en 0 0
vdone done 0 0
vhold hold 0 0
vdiv_en div_en 0 0
vband band 0 0
vtune_src vtune 0 0.6
vcal vcal 0 0.6
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

xdut vdd 0 en iref vtune vcal lo_p lo_n band band band hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load

.control
save v(xdut.xopen.tail_gate) v(xdut.xopen.xbias.vgn_filtered) v(xdut.xopen.vvar) i(vdd)
tran 1n 3u 0 1n uic
let tail_gate = v(xdut.xopen.tail_gate)
let vgn = v(xdut.xopen.xbias.vgn_filtered)
let vvar = v(xdut.xopen.vvar)
meas tran tail_gate_final find tail_gate at=3u
meas tran vgn_final find vgn at=3u
meas tran vvar_final find vvar at=3u
let tail_gate_error = abs(tail_gate - tail_gate_final)
let vgn_error = abs(vgn - vgn_final)
let vvar_error = abs(vvar - vvar_final)
meas tran tail_gate_ready when tail_gate_error=1m fall=last
meas tran vgn_ready when vgn_error=1m fall=last
meas tran vvar_ready when vvar_error=1m fall=last
meas tran tail_gate_late find tail_gate at=2.5u
meas tran vgn_late find vgn at=2.5u
meas tran vvar_late find vvar at=2.5u
let tail_gate_change = abs(tail_gate_late - tail_gate_final)
let vgn_change = abs(vgn_late - vgn_final)
let vvar_change = abs(vvar_late - vvar_final)
let late_change = (tail_gate_change gt vgn_change) * tail_gate_change + (tail_gate_change le vgn_change) * vgn_change
let late_change_mv = 1e3 * ((late_change gt vvar_change) * late_change + (late_change le vvar_change) * vvar_change)
let ready = (tail_gate_ready gt vgn_ready) * tail_gate_ready + (tail_gate_ready le vgn_ready) * vgn_ready
let ready = (ready gt vvar_ready) * ready + (ready le vvar_ready) * vvar_ready
let tail_gate_ready_ns = 1e9 * tail_gate_ready
let vgn_ready_ns = 1e9 * vgn_ready
let vvar_ready_ns = 1e9 * vvar_ready
let bias_ready_ns = 1e9 * ready
echo "tail_gate_ready_ns = $&tail_gate_ready_ns"
echo "vgn_ready_ns = $&vgn_ready_ns"
echo "vvar_ready_ns = $&vvar_ready_ns"
echo "late_change_mv = $&late_change_mv"
echo "bias_ready_ns = $&bias_ready_ns"
* supply current with en low, from the last 500 ns
meas tran supply_current avg i(vdd) from=2.5u to=3u
let disabled_current_ma = -1e3 * supply_current
echo "disabled_current_ma = $&disabled_current_ma"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
