biasnoise: run-mode noise at 1 MHz on the bias nodes that the tank sees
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

* bias loaded by the core at its operating point, wired as in the analog top;
* iref carries an ac value only to act as the noise runs' nominal input
iref vdd iref dc 50u ac 1
xbias vdd 0 iref en done tail_gate vgn vvar bias
xcore vdd 0 tank_p tank_n vtune bank_off bank_off bank_off bankn_off bankn_off bankn_off vgn en_n tail_gate tail_source vvar core
xtank tank_p tank_n 0 tank_coil
xdegen tail_source 0 0 tail_coil

.control
op
noise v(tail_gate) iref lin 1 1e6 1e6
let tail_gate_nv = 1e9 * onoise_spectrum
echo "tail_gate_nv = $&tail_gate_nv"
noise v(vgn) iref lin 1 1e6 1e6
let vgn_nv = 1e9 * onoise_spectrum
echo "vgn_nv = $&vgn_nv"
noise v(vvar) iref lin 1 1e6 1e6
let vvar_nv = 1e9 * onoise_spectrum
echo "vvar_nv = $&vvar_nv"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
