bias loop of the lo driver's self-biased inverter, opened by double injection
.include $ROOT/circuit/lo_driver.sp

.options klu

vsup vdd 0 {vdd}

* tank at rest, its common mode through the stand-in's 150 ohm
vtank tank_src 0 {vdd - 0.6}
rtp tank_src tank_p 150
rtn tank_src tank_n 150

* buffer tail mirrored from the bias block's reference diode, as in the analog top;
* run mode, as after calibration
iref vdd iref 50u
vdone done 0 {vdd}
xbias vdd 0 iref en done tail_gate vgn vvar bias

* enables through standard cells
ven en_cmd 0 {vdd}
xen en en_cmd vdd 0 sg13g2_buf_1
xen_n en_n en_cmd vdd 0 sg13g2_inv_1
vdiv_cmd div_cmd 0 0
xdiv_en div_en div_cmd vdd 0 sg13g2_buf_1

xbuf vdd 0 tank_p tank_n out_p out_n iref en en_n buffer

* p branch opened between its feedback resistor and the gate net, n branch closed; not parked,
* as in the specification's mode
xside_p vdd 0 out_p lo_p gate ret 0 lo_branch
xside_n vdd 0 out_n lo_n gate_n gate_n 0 lo_branch
vinj gate ret dc 0 ac 1
iinj 0 ret dc 0 ac 0

* divider off on lo_p, as outside calibration
xdiv vdd 0 lo_p div_en div_out div4
xdiv_load div_load div_out vdd 0 sg13g2_buf_1

* lo load on each side: two 8 um mixer switch gates and 20 fF of wire;
* the switches' sources and drains sit on a 0.6 V source through 50 ohm
vmix mix_src 0 0.6
rmix_p mix_src mix_p 50
rmix_n mix_src mix_n 50
xsw1 mix_p lo_p mix_p 0 sg13_lv_nmos w=8u l=0.13u
xsw2 mix_p lo_p mix_p 0 sg13_lv_nmos w=8u l=0.13u
xsw3 mix_n lo_n mix_n 0 sg13_lv_nmos w=8u l=0.13u
xsw4 mix_n lo_n mix_n 0 sg13_lv_nmos w=8u l=0.13u
xwire_p lo_p 0 cparasitic c=20f
xwire_n lo_n 0 cparasitic c=20f

.control
save v(gate) v(ret) i(vinj)
ac dec 20 1k 100g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 100g

* loop gain from the voltage and current ratios, as in Middlebrook, measurement of loop gain in feedback systems
let tv = -ac1.v(ret) / ac1.v(gate)
let ix = -ac2.i(vinj)
let ti = (1 - ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_gain_dc = loop_mag[0]
meas ac unity_gain_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180 + unity_phase
echo "loop_gain_dc = $&loop_gain_dc"
echo "unity_gain_hz = $&unity_gain_hz"
echo "phase_margin_deg = $&phase_margin_deg"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
