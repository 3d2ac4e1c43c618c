* analog top level, joined by the band-select logic at band, hold, div_en, div_out and done

.include hyalo_open.sp

.subckt hyalo vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n
+ lo_q_p lo_q_n
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad run run_n quad_tail
+ clock_p clock_n tank_p tank_n hyalo_open
xtank tank_p tank_n vss tank_coil
xquad vdd vss run run_n quad_tail clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n quad_div
.ends hyalo

* the top with quad tied low, which the specification's benches simulate. The divider behind its
* clock buffer is left out: with quad low it carries no current and reaches the tank only through
* the buffer, which stays, while its devices doubled the time of every run of the top. The
* quad_low_top bench holds the two tops to the same tank and supply current.
.subckt hyalo_quad_low vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done vss run run_n quad_tail
+ clock_p clock_n tank_p tank_n hyalo_open
xtank tank_p tank_n vss tank_coil
.ends hyalo_quad_low
