loopgain: small-signal loop gain of the core in every band
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/lo_load.sp
.include $ROOT/bench/core_copies.sp
.param band=0 tune=0.6

.options klu

vdd vdd 0 {vdd}
iref vdd iref 50u
ven en_src 0 {vdd}
ren en_src en 1k
vtune_src vt_src 0 {tune}
rtune vt_src vtune 20
ctune vtune 0 20p
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20
vb0 b0_src 0 {vdd * (band % 2)}
vb1 b1_src 0 {vdd * (floor(band / 2) % 2)}
vb2 b2_src 0 {vdd * floor(band / 4)}
xcell0 band0 b0_src vdd 0 sg13g2_buf_1
xcell1 band1 b1_src vdd 0 sg13g2_buf_1
xcell2 band2 b2_src vdd 0 sg13g2_buf_1
vhold hold 0 0
vdiv_en div_en 0 0
* run mode, as after calibration
vdone done 0 {vdd}
xdiv_load div_cell div_out vdd 0 sg13g2_buf_1

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low
xload lo_p lo_n 0 lo_load

* differential test current into the tank
iprobe xdut.tank_n xdut.tank_p dc 0 ac 1

* xmn1 and xmp1 copies
xnmos_copy xdut.tank_p xdut.xopen.xcore.gate_n1 xdut.xopen.xcore.common nmos_pair_copy
xpmos_copy xdut.tank_p xdut.tank_n vdd pmos_pair_copy

.control
let worst = 100
let nmos_copy_error = 0
let pmos_copy_error = 0
foreach b 0 1 2 3 4 5 6 7
  foreach t 0.2 0.6 1.0
    alterparam band = $b
    alterparam tune = $t
    reset
    op
    let gmp = @n.xpmos_copy.xm.nsg13_lv_pmos[gm]
    let gmn = @n.xnmos_copy.xm.nsg13_lv_nmos[gm]

    * each pair device carries half the tail current, taken from the degeneration coil
    let half_tail = (i(l.xdut.xopen.xdegen.l1) + @r.xdut.xopen.xdegen.rp[i]) / 2
    let nmos_error = 100 * abs(@n.xnmos_copy.xm.nsg13_lv_nmos[ids] / half_tail - 1)
    let pmos_error = 100 * abs(abs(@n.xpmos_copy.xm.nsg13_lv_pmos[ids]) / half_tail - 1)
    if nmos_error > nmos_copy_error
      let nmos_copy_error = nmos_error
    end
    if pmos_error > pmos_copy_error
      let pmos_copy_error = pmos_error
    end
    set operating = $curplot
    ac lin 121 1.6e9 2.8e9
    let vt = v(xdut.tank_p) - v(xdut.tank_n)
    let admittance = 1 / vt
    let susceptance = imag(admittance)
    meas ac f0 when susceptance = 0
    * the nmos gates see the tank through their coupling capacitors
    let coupling = real(v(xdut.xopen.xcore.gate_n2) / v(xdut.tank_p))
    let conductance = real(admittance)
    meas ac coupling_f0 find coupling at = f0
    meas ac g_total find conductance at = f0
    let negative = ({$operating}.gmp + {$operating}.gmn * coupling_f0) / 2
    let gain = negative / (negative + g_total)
    let rp = 1 / (negative + g_total)
    echo "band $b vtune $t: f0 $&f0 rp $&rp coupling $&coupling_f0 loop gain $&gain"
    if gain < worst
      let worst = gain
    end
  end
end
echo "loop_gain = $&worst"
echo "nmos_copy_error_pct = $&nmos_copy_error"
echo "pmos_copy_error_pct = $&pmos_copy_error"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
