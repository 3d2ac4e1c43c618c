varactor: large-signal differential capacitance of the core against vtune, pair off
.param amplitude=0.45

.options klu

vdd vdd 0 {vdd}
vtune vtune 0 0.2
vbank_off bank_off 0 0
vbankn_off bankn_off 0 {vdd}

* tank common-mode level of the running oscillator
iref_op vdd iref_op 50u
ven_op en_op 0 {vdd}
ven_n_op en_n_op 0 0
vdone done 0 0
xbias_op vdd 0 iref_op en_op done tail_gate_op vgn_op vvar_op bias
xcore_op vdd 0 tank_p_op tank_n_op vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off vgn_op en_n_op tail_gate_op tail_source_op vvar_op core
xtank_op tank_p_op tank_n_op 0 tank_coil
xdegen_op tail_source_op 0 0 tail_coil

* core with the pair's gates held at vss by its enable clamps
iref vdd iref 50u
ven en 0 0
ven_n en_n 0 {vdd}
xbias vdd 0 iref en done tail_gate vgn vvar bias
xcore vdd 0 tank_p tank_n vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off vgn en_n tail_gate tail_source vvar core
xdegen tail_source 0 0 tail_coil

* differential drive at the carrier, 1 ohm each side
vcm cm 0 0.6
vdrive_p drive_p cm dc 0 sin(0 {amplitude} 2.14e9)
vdrive_n drive_n cm dc 0 sin(0 {-amplitude} 2.14e9)
rdrive_p drive_p tank_p 1
rdrive_n drive_n tank_n 1

.control
op
let tank_dc = v(tank_p_op)
echo "tank_dc_v = $&tank_dc"
alter @vcm[dc] = tank_dc
alter @iref_op[dc] = 0

let drive = @vdrive_p[sin]
let f0 = drive[2]
let period = 1 / f0
let step = period / 64
let settle = 50e-9
let stop = settle + 16 * period
set f0 = "$&f0"
set step = "$&step"
set settle = "$&settle"
set stop = "$&stop"

* each point starts from its operating point and waits 50 ns, three time constants of the
* varactor gates' 2.5 kohm, which leaves up to 0.02 % of the capacitance to settle; the
* projection runs over two spans of eight whole cycles on a uniform grid, and the two must
* agree for the point to count as settled
set vtune_value = 0.2
set previous_c = 1e9
set monotonic = 1
set drift = 0
foreach tag 0p2 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0
  alter @vtune[dc] = $vtune_value
  tran $step $stop $settle $step
  linearize v(tank_p) v(tank_n) i(vdrive_p) i(vdrive_n)
  let omega = 2 * pi * $f0
  let middle = floor((length(time) - 1) / 2)
  let last = length(time) - 1
  let vdiff = v(tank_p) - v(tank_n)
  let idiff = (i(vdrive_n) - i(vdrive_p)) / 2
  let v_cos = vdiff * cos(omega * time)
  let v_sin = vdiff * sin(omega * time)
  let i_cos = idiff * cos(omega * time)
  let i_sin = idiff * sin(omega * time)
  foreach span 0 1
    if $span eq 0
      let low = 0
      let high = middle
    else
      let low = middle
      let high = last
    end
    let count = high - low + 1
    let a = mean(v_cos[low,high]) * count - (v_cos[low] + v_cos[high]) / 2
    let b = mean(v_sin[low,high]) * count - (v_sin[low] + v_sin[high]) / 2
    let p = mean(i_cos[low,high]) * count - (i_cos[low] + i_cos[high]) / 2
    let q = mean(i_sin[low,high]) * count - (i_sin[low] + i_sin[high]) / 2
    let c_span$span = 1e15 * (p * b - q * a) / ((a * a + b * b) * omega)
  end
  let c_ff = c_span1
  let change = 100 * abs(c_span1 / c_span0 - 1)
  if change gt $drift
    set drift = "$&change"
  end
  echo "c_ff_vtune_$tag = $&c_ff"
  if c_ff ge $previous_c
    set monotonic = 0
  end
  if $previous_c gt 1e8
    set c_first = "$&c_ff"
  end
  set c_last = "$&c_ff"
  set previous_c = "$&c_ff"
  let vtune_next = $vtune_value + 0.1
  set vtune_value = "$&vtune_next"
end

echo "c_drift_pct = $drift"
let span = $c_first - $c_last
echo "monotonic = $monotonic"
echo "span_ff = $&span"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
