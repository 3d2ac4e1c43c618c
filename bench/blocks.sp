buffer, lo drivers and divide-by-4 driven by a tank stand-in
.param fin=2.14e9

.options klu

* supplies, one for each block
vsup vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vlo vdd_lo 0 {vdd}
vdiv vdd_div 0 {vdd}

* tank stand-in, 0.38 V peak each side around 0.6 V through 150 ohm
vtp tank_src_p 0 sin(0.6 0.38 {fin} 0 0 0)
vtn tank_src_n 0 sin(0.6 0.38 {fin} 0 0 180)
rtp tank_src_p tank_p 150
rtn tank_src_n tank_n 150

* main tail mirror reference and its filter
ibias vdd ref 50u
xref ref ref 0 0 sg13_lv_nmos w=5u l=0.3u
xrf ref bias 0 rppd w=0.5u l=38u
xcf bias 0 cap_cmim w=25u l=25u

* enables through standard cells
ven en_cmd 0 {vdd}
xen en en_cmd vdd 0 sg13g2_buf_1
xen_n en_n en_cmd vdd 0 sg13g2_inv_1
vdiv_cmd div_cmd 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
xdiv_en div_en div_cmd vdd 0 sg13g2_buf_1

xbuf vdd_buf 0 tank_p tank_n out_p out_n bias en en_n buffer
* lo drivers not parked, as in the specification's mode
xlo vdd_lo 0 out_p out_n lo_p lo_n 0 lo_driver
xdiv vdd_div 0 lo_p div_en div_out div4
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
save v(vdd) v(lo_p) v(div_out) i(vbuf) i(vlo) i(vdiv)
tran 1p 30n 0 1p
let half = vecmax(v(vdd)) / 2

* lo over 16 periods from 6 ns
meas tran lo_t1 when v(lo_p)=$&half rise=1 td=6n
meas tran lo_t17 when v(lo_p)=$&half rise=17 td=6n
meas tran lo_max max v(lo_p) from=$&lo_t1 to=$&lo_t17
meas tran lo_min min v(lo_p) from=$&lo_t1 to=$&lo_t17
let lo_high = v(lo_p) gt half
meas tran lo_high_avg avg lo_high from=$&lo_t1 to=$&lo_t17
meas tran buf_i avg i(vbuf) from=$&lo_t1 to=$&lo_t17
meas tran lo_i avg i(vlo) from=$&lo_t1 to=$&lo_t17

* divider over 4 output periods from 8 ns, and off from 26 ns
meas tran div_t1 when v(div_out)=$&half rise=1 td=8n
meas tran div_t5 when v(div_out)=$&half rise=5 td=8n
meas tran div_i avg i(vdiv) from=$&div_t1 to=$&div_t5
meas tran div_off_i avg i(vdiv) from=26n to=30n

let lo_swing_v = lo_max - lo_min
let lo_duty_pct = 100 * lo_high_avg
let div_ratio = (div_t5 - div_t1) / 4 / ((lo_t17 - lo_t1) / 16)
let buffer_power_mw = -2e3 * half * buf_i
let lo_power_mw = -2e3 * half * lo_i
let div_power_mw = -2e3 * half * div_i
let div_off_ua = -1e6 * div_off_i
echo "lo_swing_v = $&lo_swing_v"
echo "lo_duty_pct = $&lo_duty_pct"
echo "div_ratio = $&div_ratio"
echo "buffer_power_mw = $&buffer_power_mw"
echo "lo_power_mw = $&lo_power_mw"
echo "div_power_mw = $&div_power_mw"
echo "div_off_ua = $&div_off_ua"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
