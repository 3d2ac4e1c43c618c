* surroundings of the analog top for the model and supply decks, which add vdd, done,
* vtune_s, band0_s to band2_s and the top itself
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include lo_load.sp
.include tank_noise.sp

iref vdd iref 50u
ven en_src 0 {vdd}
ren en_src en 1k
vhold hold 0 0
vdiv_en div_en 0 0
vcal_src vcal_s 0 0.6
rcal vcal_s vcal 20

* loop filter output, 20 ohm and 20 pF
rtune vtune_s vtune 20
ctune vtune 0 20p

* bank bits through logic cells
xband0 band0 band0_s vdd 0 sg13g2_buf_1
xband1 band1 band1_s vdd 0 sg13g2_buf_1
xband2 band2 band2_s vdd 0 sg13g2_buf_1

xdiv_load div_cell div_out vdd 0 sg13g2_buf_1
xload lo_p lo_n 0 lo_load
