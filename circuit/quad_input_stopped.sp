* the quadrature divider's clock buffer as the tank sees it with quad low, for the top that the
* specification's benches simulate; its stopped devices sit where circuit/quad_input.sp holds
* them with run low: the pair's gates at vss through their resistors, its drains and source at vdd

.subckt quad_input_stopped vdd vss tank_p tank_n

* input coupling, as in quad_input
xcp tank_p gp cap_cmim w=5.15u l=5.15u
xcn tank_n gn cap_cmim w=5.15u l=5.15u
xrp vss gp vss rppd w=0.5u l=38u
xrn vss gn vss rppd w=0.5u l=38u

* input pair, stopped
xm1 vdd gp vdd vss sg13_lv_nmos w=24u l=0.25u ng=12
xm2 vdd gn vdd vss sg13_lv_nmos w=24u l=0.25u ng=12

* wire estimates, as in quad_input
xw1 gp vss cparasitic c=3f
xw2 gn vss cparasitic c=3f

.ends quad_input_stopped
