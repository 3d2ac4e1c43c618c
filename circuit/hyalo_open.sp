* analog top level without its tank coil and the quadrature divider, which circuit/hyalo.sp adds;
* the model drives the tank nodes of this one directly

.subckt hyalo_open vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done park tank_p
+ tank_n

* bank drive, true from the logic's cell outputs and complement here
* inv_1 per bit, each drives two rppd pull resistors per unit
xbankn0 bankn0 band0 vdd vss sg13g2_inv_1
xbankn1 bankn1 band1 vdd vss sg13g2_inv_1
xbankn2 bankn2 band2 vdd vss sg13g2_inv_1

* enable complement for the buffer switch and the pair's gate clamps
xen_n en_n en vdd vss sg13g2_inv_1

xbias vdd vss iref en done tail_gate vgn vvar bias
xcore vdd vss tank_p tank_n vtune band0 band1 band2 bankn0 bankn1 bankn2 vgn en_n tail_gate tail_source vvar core
xdegen tail_source vss vss tail_coil
xbuf vdd vss tank_p tank_n buf_p buf_n iref en en_n buffer
xlo vdd vss buf_p buf_n lo_p lo_n park lo_driver
xdiv vdd vss lo_p div_en div_out div4
xhold vdd vss vcal vtune hold hold
.ends hyalo_open
