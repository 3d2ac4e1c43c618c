model bank: admittance across the tank of the top without its coil at its operating point, band 0 and each bit alone
.include $ROOT/circuit/hyalo_open.sp
.include $ROOT/bench/top_fixture.sp
.param tune=0.6
.csparam high={vdd}

vdd vdd 0 {vdd}
vdone done 0 0
vtune_src vtune_s 0 {tune}
vband0 band0_s 0 0
vband1 band1_s 0 0
vband2 band2_s 0 0

xdut vdd 0 en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done 0 tank_p tank_n hyalo_open
* the quadrature divider's stopped clock buffer, as in the top that the benches simulate
xquad_input vdd 0 tank_p tank_n quad_input_stopped
itest tank_n tank_p dc 0 ac 1

* the same grid as the coil's
.control
set wr_singlescale
set wr_vecnames
ac lin 131 1.5e9 8e9
let admittance = 1 / (v(tank_p) - v(tank_n))
let conductance = real(admittance)
let susceptance = imag(admittance)
wrdata band0.txt conductance susceptance
foreach bit 0 1 2
  alter vband$bit dc = $&high
  ac lin 131 1.5e9 8e9
  let admittance = 1 / (v(tank_p) - v(tank_n))
  let conductance = real(admittance)
  let susceptance = imag(admittance)
  wrdata bit{$bit}.txt conductance susceptance
  alter vband$bit dc = 0
end
.endc
.end
