* analog top level, joined by the band-select logic at band, hold, div_en, div_out and done

.include hyalo_open.sp

.subckt hyalo vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n
+ lo_q_p lo_q_n
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n lo_q_p lo_q_n
+ tank_p tank_n hyalo_open
xtank tank_p tank_n vss tank_coil
.ends hyalo
