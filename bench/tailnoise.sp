tailnoise: tail noise current at 4.28 GHz into the common source, with and without the degeneration coil

* sparse, since ngspice runs no .noise under klu
.options sparse

vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_n en_n 0 0
* run mode, as after calibration
vdone done 0 {vdd}
vtune vtune 0 0.6
vbank_off bank_off 0 0
vbankn_off bankn_off 0 {vdd}

* common source operating point, pair on as in the oscillator
iref_op vdd iref_op 50u
xbias_op vdd 0 iref_op en done tail_gate_op vgn_op vvar_op bias
xcore_op vdd 0 tank_p_op tank_n_op vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off vgn_op en_n tail_gate_op tail_source_op vvar_op core
xtank_op tank_p_op tank_n_op 0 tank_coil
xdegen_op tail_source_op 0 0 tail_coil

* with coil, wired as in the analog top
* the pair's gates are grounded so that only the tail's noise reaches the common source;
* vcommon_coil holds the common source at the operating point above and carries the tail current
iref_coil vdd iref_coil 50u
xbias_coil vdd 0 iref_coil en done tail_gate_coil vgn_coil vvar_coil bias
xcore_coil vdd 0 tank_p_coil tank_n_coil vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off 0 en_n tail_gate_coil tail_source_coil vvar_coil core
xtank_coil tank_p_coil tank_n_coil 0 tank_coil
xdegen_coil tail_source_coil 0 0 tail_coil
vcommon_coil xcore_coil.common 0 dc 0.3 ac 1
hsense_coil sense_coil 0 vcommon_coil 1
iprobe 0 tail_source_coil dc 0 ac 0

* without coil, tail source on vss, reference current trimmed to equal drain current
iref_plain vdd iref_plain 50u
xbias_plain vdd 0 iref_plain en done tail_gate_plain vgn_plain vvar_plain bias
xcore_plain vdd 0 tank_p_plain tank_n_plain vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off 0 en_n tail_gate_plain 0 vvar_plain core
xtank_plain tank_p_plain tank_n_plain 0 tank_coil
vcommon_plain xcore_plain.common 0 dc 0.3 ac 1
hsense_plain sense_plain 0 vcommon_plain 1

.control
op
let vcommon = v(xcore_op.common)
alter @vcommon_coil[dc] = vcommon
alter @vcommon_plain[dc] = vcommon
echo "common_source_op_v = $&vcommon"

* equal drain current, read from the holding sources
set iref_trim = 50e-6
repeat 8
  op
  let ids_ratio = i(vcommon_coil) / i(vcommon_plain)
  let iref_next = $iref_trim * ids_ratio
  set iref_trim = "$&iref_next"
  alter @iref_plain[dc] = $iref_trim
end
op
let ids_coil_ma = -1000 * i(vcommon_coil)
let ids_plain_ma = -1000 * i(vcommon_plain)
let ids_mismatch = 100 * abs(ids_plain_ma / ids_coil_ma - 1)
let iref_plain_ua = 1e6 * $iref_trim
echo "ids_with_coil_ma = $&ids_coil_ma"
echo "ids_without_coil_ma = $&ids_plain_ma"
echo "ids_mismatch_pct = $&ids_mismatch"
echo "iref_without_coil_ua = $&iref_plain_ua"

noise v(sense_coil) vcommon_coil lin 1 4.28e9 4.28e9
let noise_coil = onoise_spectrum
echo "noise_with_coil = $&noise_coil"
set noise_with_coil = "$&noise_coil"

noise v(sense_plain) vcommon_plain lin 1 4.28e9 4.28e9
let noise_plain = onoise_spectrum
echo "noise_without_coil = $&noise_plain"

let reduction = 20 * log10(noise_plain / $noise_with_coil)
echo "reduction_db = $&reduction"

* impedance at the tail's source, common source held
alter @vcommon_coil[acmag] = 0
alter @vcommon_plain[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 901 1e9 10e9
let zsource = mag(v(tail_source_coil))
let at_peak = zsource ge vecmax(zsource)
let resonance = vecmax(real(frequency) * at_peak) / 1e9
let zpeak = vecmax(zsource)
echo "source_resonance_ghz = $&resonance"
echo "source_peak_ohm = $&zpeak"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
