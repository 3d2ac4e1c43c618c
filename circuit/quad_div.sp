* quadrature divider by two between its clock buffer and the mixer's i and q switches

.subckt quad_div vdd vss run run_n tail_gate clock_p clock_n lo_i_p lo_i_n lo_q_p lo_q_n

* master and slave
xmaster vdd vss q_n q_p clock_p clock_n tail_gate run i_p i_n quad_latch
xslave vdd vss i_p i_n clock_n clock_p tail_gate run q_p q_n quad_latch

* outputs
xconverter_i vdd vss i_p i_n tail_gate run run_n lo_i_p lo_i_n quad_converter
xconverter_q vdd vss q_p q_n tail_gate run run_n lo_q_p lo_q_n quad_converter

.ends quad_div

* cml latch, tracking while clock_p is high
.subckt quad_latch vdd vss d_p d_n clock_p clock_n tail_gate run out_p out_n

* loads
* 1.6 k, 0.37 V swing at 0.23 mA
xr1 vdd out_n vss rppd w=1u l=6u
* 1.6 k, 0.37 V swing at 0.23 mA
xr2 vdd out_p vss rppd w=1u l=6u

* data and hold pairs
* gm/id 10.7 at 19 uA/um, gmid lv_nmos tt L 0.13
xd1 out_n d_p track vss sg13_lv_nmos w=12u l=0.13u ng=6
* gm/id 10.7 at 19 uA/um, gmid lv_nmos tt L 0.13
xd2 out_p d_n track vss sg13_lv_nmos w=12u l=0.13u ng=6
* gm/id 9.5 at 29 uA/um, gmid lv_nmos tt L 0.13: loop gain 3.5 with the loads
xh1 out_n out_p hold vss sg13_lv_nmos w=8u l=0.13u ng=4
* gm/id 9.5 at 29 uA/um, gmid lv_nmos tt L 0.13: loop gain 3.5 with the loads
xh2 out_p out_n hold vss sg13_lv_nmos w=8u l=0.13u ng=4

* clock pair and tail
* gm/id 10.7 at 19 uA/um, gmid lv_nmos tt L 0.13
xc1 track clock_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6
* gm/id 10.7 at 19 uA/um, gmid lv_nmos tt L 0.13
xc2 hold clock_n tail vss sg13_lv_nmos w=12u l=0.13u ng=6
* gm/id 10.5 at 8.6 uA/um, gmid lv_nmos tt L 0.5: vdsat 0.16 V against a least vds of 0.25 V at slow
xtail tail tail_gate foot vss sg13_lv_nmos w=27u l=0.5u ng=6
* 8 mV at 0.23 mA
xfoot foot run vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* stopped nodes
* 1 um, charges the node once when run falls
xfoot_up foot run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um, charges the node once when run falls
xtail_up tail run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um, charges the node once when run falls
xtrack_up track run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um, charges the node once when run falls
xhold_up hold run vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire estimates
xw1 out_p vss cparasitic c=5f
xw2 out_n vss cparasitic c=5f
xw3 tail vss cparasitic c=3f

.ends quad_latch

* cml to cmos, both sides of one latch
.subckt quad_converter vdd vss in_p in_n tail_gate run run_n lo_p lo_n

* preamplifier
* The latch outputs carry a 2f common mode of 30 to 40 mV, which would move the threshold of
* each ac-coupled branch by about 1 % of duty; the pair removes most of it.
* 2.2 k, 0.33 V swing at 0.15 mA
xr1 vdd amp_n vss rppd w=1u l=8.5u
* 2.2 k, 0.33 V swing at 0.15 mA
xr2 vdd amp_p vss rppd w=1u l=8.5u
* gm/id 11.6 at 12 uA/um, gmid lv_nmos tt L 0.13
xa1 amp_n in_p amp_tail vss sg13_lv_nmos w=6u l=0.13u ng=3
* gm/id 11.6 at 12 uA/um, gmid lv_nmos tt L 0.13
xa2 amp_p in_n amp_tail vss sg13_lv_nmos w=6u l=0.13u ng=3
* 0.6x the latch tail, 0.15 mA, gmid lv_nmos tt L 0.5
xtail amp_tail tail_gate foot vss sg13_lv_nmos w=16.2u l=0.5u ng=3
* 8 mV at 0.15 mA
xfoot foot run vss vss sg13_lv_nmos w=12u l=0.13u ng=6

* stopped nodes
* 1 um, charges the node once when run falls
xfoot_up foot run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um, charges the node once when run falls
xtail_up amp_tail run vdd vdd sg13_lv_pmos w=1u l=0.13u

* branches
* each branch inverts three times, so lo_p follows amp_n
xbranch_p vdd vss amp_n run run_n lo_p quad_branch
xbranch_n vdd vss amp_p run run_n lo_n quad_branch

* wire estimates
xw1 amp_p vss cparasitic c=3f
xw2 amp_n vss cparasitic c=3f

.ends quad_converter

* one side: self-biased inverter, inverter and driver
.subckt quad_branch vdd vss in run run_n lo

* coupling
* 64 fF, 80 % of the preamplifier swing reaches the gate
xc in gate cap_cmim w=6.5u l=6.5u

* park
* Run low parks the gate at vdd, so that mid, drive and lo rest at 0, vdd and 0 with no current.
* 1 um, leakage only
xpark gate run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um each: 8 k at tt and 55 k at slow in series with xr
xfn feedback run mid vss sg13_lv_nmos w=1u l=0.13u
xfp feedback run_n mid vdd sg13_lv_pmos w=1u l=0.13u

* self-biased inverter
* 30 k, which loads mid lightly enough for the duty to hold at slow and 2.5 GHz
xr gate feedback vss rppd w=0.5u l=57u
* gm/id 9.4 at 26 uA/um at its trip point, gmid lv_nmos tt L 0.13; 77 uA at tt, 16 uA at slow
xn1 mid gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* 2.5x the nmos puts its trip near vdd/2
xp1 mid gate vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=4

* inverter
* delay table inv wn 2, 32 ps fo1 at slow
xn2 drive mid vss vss sg13_lv_nmos w=2u l=0.13u
* 3x the nmos raises its trip above the first stage's, which sets the duty to 50 % within 0.4 %
* from 1.8 to 2.5 GHz at every corner
xp2 drive mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* driver
* delay table inv wn 4, 29 ps fo1 at slow; drives 55 fF of mixer gates and wire
xn3 lo drive vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* 1.75x the nmos, below the table's 2x, balances the inverter's raised trip
xp3 lo drive vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4

* wire estimates
xw1 gate vss cparasitic c=3f
xw2 mid vss cparasitic c=3f
xw3 drive vss cparasitic c=3f
xw4 lo vss cparasitic c=5f

.ends quad_branch
