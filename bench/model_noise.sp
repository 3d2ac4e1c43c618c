model noise: run mode at the operating point, with the node densities at 1 MHz, the devices' noise near f0 and 2 f0, the tank's admittance near f0 and vvar's supply and vtune shares
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6 bit0=0 bit1=0 bit2=0 f0=2.14e9
.csparam f0={f0}
.csparam f2={2 * f0}
.csparam ac_start={0.9 * f0}
.csparam ac_stop={1.1 * f0}

* KLU breaks .noise
.options sparse

vdd vdd 0 dc {vdd} ac 0
vdone done 0 {vdd}
* vtune_src needs an ac value to act as the noise runs' nominal input; its density is not used
vtune_src vtune_s 0 dc {tune} ac 1
vband0 band0_s 0 {bit0 * vdd}
vband1 band1_s 0 {bit1 * vdd}
vband2 band2_s 0 {bit2 * vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low

* lone kit devices of the core's sizes, set to the core's voltages below; their currents are
* held to the tail current, so that a size that no longer matches fails
vln_d ln_d 0 0
vln_g ln_g 0 dc 0 ac 1
vln_s ln_s 0 0
vln_sense ln_d ln_dd 0
xln ln_dd ln_g ln_s 0 sg13_lv_nmos w=64u l=0.13u ng=8
hln ln_out 0 vln_sense 1
vlp_d lp_d 0 0
vlp_g lp_g 0 dc 0 ac 1
vlp_sense lp_d lp_dd 0
xlp lp_dd lp_g vdd vdd sg13_lv_pmos w=150u l=0.13u ng=20
hlp lp_out 0 vlp_sense 1
vlt_d lt_d 0 0
vlt_g lt_g 0 dc 0 ac 1
vlt_s lt_s 0 0
vlt_sense lt_d lt_dd 0
xlt lt_dd lt_g lt_s 0 sg13_lv_nmos w=150u l=0.3u ng=15
hlt lt_out 0 vlt_sense 1

* common modes of the gate pairs
epair pair_gates 0 value={(v(xdut.xopen.xcore.gate_n1) + v(xdut.xopen.xcore.gate_n2)) / 2}
evaractor varactor_gates 0 value={(v(xdut.xopen.xcore.gate_v1) + v(xdut.xopen.xcore.gate_v2)) / 2}

* differential probe of the tank
itank xdut.tank_n xdut.tank_p dc 0 ac 0

* the tail alone near twice the carrier, as the tailnoise bench holds it: a second core
* and bias with the pair's gates at vss and the common source held at the first one's voltage
itn_ref vdd tn_iref 50u
xtn_bias vdd 0 tn_iref en done tn_tail_gate tn_vgn tn_vvar bias
vtn_off tn_off 0 0
vtn_offn tn_offn 0 {vdd}
xtn_core vdd 0 tn_tank_p tn_tank_n vtune tn_off tn_off tn_off tn_offn tn_offn tn_offn 0 0 tn_tail_gate tn_tail_source tn_vvar core
xtn_tank tn_tank_p tn_tank_n 0 tank_coil
xtn_degen tn_tail_source 0 0 tail_coil
vtn_common xtn_core.common 0 dc 0.3 ac 1
htn_sense tn_out 0 vtn_common 1

.control
op
let vgate_n = v(xdut.xopen.xcore.gate_n1)
let vtank_p = v(xdut.tank_p)
let vtank_n = v(xdut.tank_n)
let vcommon = v(xdut.xopen.xcore.common)
let vtail_gate = v(xdut.xopen.tail_gate)
let vtail_source = v(xdut.xopen.tail_source)
alter vtn_common dc = vcommon
alter vln_d dc = vtank_p
alter vln_g dc = vgate_n
alter vln_s dc = vcommon
alter vlp_d dc = vtank_p
alter vlp_g dc = vtank_n
alter vlt_d dc = vcommon
alter vlt_g dc = vtail_gate
alter vlt_s dc = vtail_source
op
let gm_n = @n.xln.nsg13_lv_nmos[gm]
let gm_p = @n.xlp.nsg13_lv_pmos[gm]
let id_tail = i(vlt_sense)
let id_nmos = abs(i(vln_sense))
let id_pmos = abs(i(vlp_sense))
* the tail current through the degeneration coil, which stays a schematic
let coil_current = i(l.xdut.xopen.xdegen.l1) + @r.xdut.xopen.xdegen.rp[i]
echo "gm_n = $&gm_n"
echo "gm_p = $&gm_p"
echo "id_tail = $&id_tail"
echo "id_nmos = $&id_nmos"
echo "id_pmos = $&id_pmos"
echo "coil_current = $&coil_current"

* densities at one frequency; a single-point noise run leaves its spectrum as the current plot
noise v(xdut.xopen.tail_gate) vtune_src lin 1 1e6 1e6
let density = onoise_spectrum
echo "density_tail_gate = $&density"
noise v(pair_gates) vtune_src lin 1 1e6 1e6
let density = onoise_spectrum
echo "density_pair_gates = $&density"
noise v(varactor_gates) vtune_src lin 1 1e6 1e6
let density = onoise_spectrum
echo "density_varactor_gates = $&density"
noise v(xdut.xopen.vgn) vtune_src lin 1 1e6 1e6
let density = onoise_spectrum
echo "density_vgn = $&density"
noise v(lt_out) vlt_g lin 1 1e6 1e6
let density = onoise_spectrum
echo "density_tail_device = $&density"
noise v(ln_out) vln_g lin 1 $&f0 $&f0
let density = onoise_spectrum
echo "density_nmos_f0 = $&density"
noise v(lp_out) vlp_g lin 1 $&f0 $&f0
let density = onoise_spectrum
echo "density_pmos_f0 = $&density"
noise v(tn_out) vtn_common lin 1 $&f2 $&f2
let density = onoise_spectrum
echo "density_tail_2f0 = $&density"

* the same nodes over the datasheet's offsets, two a decade
* a sweep ends in its integrated noise, one plot after its spectrum
noise v(xdut.xopen.tail_gate) vtune_src dec 2 1e5 1e7
setplot previous
let spectrum = onoise_spectrum
foreach index 0 1 2 3 4
  let point = spectrum[$index]
  echo "spectrum_tail_gate_$index = $&point"
end
noise v(pair_gates) vtune_src dec 2 1e5 1e7
setplot previous
let spectrum = onoise_spectrum
foreach index 0 1 2 3 4
  let point = spectrum[$index]
  echo "spectrum_pair_gates_$index = $&point"
end
noise v(varactor_gates) vtune_src dec 2 1e5 1e7
setplot previous
let spectrum = onoise_spectrum
foreach index 0 1 2 3 4
  let point = spectrum[$index]
  echo "spectrum_varactor_gates_$index = $&point"
end
noise v(xdut.xopen.vgn) vtune_src dec 2 1e5 1e7
setplot previous
let spectrum = onoise_spectrum
foreach index 0 1 2 3 4
  let point = spectrum[$index]
  echo "spectrum_vgn_$index = $&point"
end
noise v(lt_out) vlt_g dec 2 1e5 1e7
setplot previous
let spectrum = onoise_spectrum
let offsets = frequency
foreach index 0 1 2 3 4
  let point = spectrum[$index]
  echo "spectrum_tail_device_$index = $&point"
  let point = offsets[$index]
  echo "spectrum_offset_$index = $&point"
end

* tank admittance near f0
alter @vtune_src[acmag] = 0
alter @itank[acmag] = 1
ac lin 201 $&ac_start $&ac_stop
let admittance = 1 / (v(xdut.tank_p) - v(xdut.tank_n))
let susceptance = imag(admittance)
let conductance = real(admittance)
let coupling = real(v(xdut.xopen.xcore.gate_n2) / v(xdut.tank_p))
meas ac f_zero when susceptance = 0
meas ac g_total find conductance at = f_zero
meas ac coupling_f0 find coupling at = f_zero
let slope = deriv(susceptance) / (2 * pi)
meas ac db_dw find slope at = f_zero
echo "f_small_signal = $&f_zero"
echo "g_total = $&g_total"
echo "coupling = $&coupling_f0"
echo "db_dw = $&db_dw"

* vvar's share of vdd at 1 MHz and of vtune at 100 kHz, with the tail copy's drive off
alter @itank[acmag] = 0
alter @vtn_common[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let share = real(v(xdut.xopen.vvar))
echo "vvar_per_vdd = $&share"
alter @vdd[acmag] = 0
alter @vtune_src[acmag] = 1
ac lin 1 1e5 1e5
let share = real(v(xdut.xopen.vvar) / v(vtune))
echo "vvar_per_vtune = $&share"
.endc
.end
