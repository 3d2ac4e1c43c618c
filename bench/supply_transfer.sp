supply transfer: vvar's share of vdd at 1 MHz and of vtune at 100 kHz in run mode, one band at one vtune
.include $ROOT/circuit/hyalo.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6 bit0=0 bit1=0 bit2=0

vdd vdd 0 dc {vdd} ac 1
vdone done 0 {vdd}
vtune_src vtune_s 0 dc {tune} ac 0
vband0 band0_s 0 {bit0 * vdd}
vband1 band1_s 0 {bit1 * vdd}
vband2 band2_s 0 {bit2 * vdd}

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done hyalo_quad_low

.control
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
