* lo drivers, one branch for each side

.subckt lo_driver vdd vss in_p in_n lo_p lo_n park
xside_p vdd vss in_p lo_p gate_p gate_p park lo_branch
xside_n vdd vss in_n lo_n gate_n gate_n park lo_branch
.ends lo_driver

* gate and ret are one net in the driver; the stability bench opens the bias loop between them
.subckt lo_branch vdd vss in lo gate ret park

* coupling
* 150 fF, 80% of the buffer swing reaches the gate
xc in gate cap_cmim w=10u l=10u

* self-biased inverter
* 50 k, bias loop margin 78 degrees at slow
xr mid ret vss rppd w=0.5u l=96u
* gm/id 10 at 24 uA/um at its trip point, gmid lv_nmos tt L 0.13; gain about 3 into the next gate at slow
xn1 mid gate vss vss sg13_lv_nmos w=6u l=0.13u ng=3
* gm/id 9.5 at 12 uA/um, gmid lv_pmos tt L 0.13, carries the nmos current
xp1 mid gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* park
* holds the gate low against the buffer's swing through the 150 fF (500 ohm at 2.14 GHz), so
* that the first nmos stays off and lo rests low. The parked branch still draws 24 uA through
* the 50 k: a series switch in the bias loop rectified mid's swing and moved the duty by 3 %.
xpark gate park vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* output inverter
* fo1 29 ps at slow, delay table inv wn 4; drives 55 fF of mixer gates and wire
xn2 lo mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 2.5x the nmos, above the table's 2x, puts its trip at the first stage's output level for 50% duty
xp2 lo mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5

* wire estimates
xw1 gate vss cparasitic c=3f
xw2 mid vss cparasitic c=3f
xw3 lo vss cparasitic c=5f

.ends lo_branch
