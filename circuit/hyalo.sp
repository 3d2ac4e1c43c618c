* analog top level, joined by the band-select logic at band, hold, div_en, div_out and done

.include hyalo_open.sp

.subckt hyalo vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done tank_p tank_n hyalo_open
xtank tank_p tank_n vss tank_coil
.ends hyalo
