* analog top level, joined by the band-select logic at band, hold, div_en, div_out and done

.include hyalo_open.sp

.subckt hyalo vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done quad lo_i_p lo_i_n
+ lo_q_p lo_q_n
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done park tank_p tank_n
+ hyalo_open
xtank tank_p tank_n vss tank_coil

* quadrature mode: the divider runs while quad and en are high, and lo_p and lo_n park once
* calibration is done, because in that mode only the divide-by-4 uses them
xrun run quad en vdd vss sg13g2_and2_1
xpark park quad done vdd vss sg13g2_and2_1
xquad_input vdd vss tank_p tank_n iref run run_n quad_tail clock_p clock_n quad_input
xquad vdd vss run run_n quad_tail clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n quad_div
.ends hyalo

* the top with quad tied low, which the specification's benches simulate. With quad low the
* quadrature divider carries no current and reaches the tank only through its clock buffer's input,
* so it stands here as that input in its stopped state, while its devices would have doubled the
* time of every run of the top. The quad_low_top bench holds the two tops to the same tank and
* current.
.subckt hyalo_quad_low vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done
xopen vdd vss en iref vtune vcal lo_p lo_n band0 band1 band2 hold div_en div_out done vss tank_p tank_n
+ hyalo_open
xtank tank_p tank_n vss tank_coil
xquad_input vdd vss tank_p tank_n quad_input_stopped
.ends hyalo_quad_low
