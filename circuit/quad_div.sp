* quadrature divider between the tank and the mixer's i and q switches

.subckt quad_div vdd vss tank_p tank_n iref run lo_i_p lo_i_n lo_q_p lo_q_n

* run complement
* 1 um / 2 um, light load on run
xrun_n_n run_n run vss vss sg13_lv_nmos w=1u l=0.13u
xrun_n_p run_n run vdd vdd sg13_lv_pmos w=2u l=0.13u

* tail gate
* 4 um each: 3.6 kohm at slow, 0.5 ns with the diode's 1.5 kohm and xctail
xsn iref run tail_gate vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp iref run_n tail_gate vdd sg13_lv_pmos w=4u l=0.13u ng=2
* grounds 0.1 pF within 1 ns, as in buffer.sp
xoff tail_gate run_n vss vss sg13_lv_nmos w=1u l=0.13u
* 0.1 pF, holds the five tail gates against their 2f ripple
xctail tail_gate vss cap_cmim w=8u l=8u

* input common mode
* opens the divider with run low
xbias_switch bias_top run_n vdd vdd sg13_lv_pmos w=1u l=0.13u
* 36 k over 144 k: 0.8 vdd, 7 uA
xrtop bias_top cm vss rhigh w=0.5u l=11u
* 36 k over 144 k: 0.8 vdd, 7 uA
xrbot cm vss vss rhigh w=0.5u l=44u
* grounds cm, and through xrp and xrn the pair's gates, with run low
xcm_off cm run_n vss vss sg13_lv_nmos w=1u l=0.13u
* 0.1 pF, 2.9 ns with the divider
xccm cm vss cap_cmim w=8u l=8u

* input coupling
* 40 fF, 47 % of the tank swing reaches the gate; 1.5 MHz tank step between the modes
xcp tank_p gp cap_cmim w=5.15u l=5.15u
* 40 fF, 47 % of the tank swing reaches the gate; 1.5 MHz tank step between the modes
xcn tank_n gn cap_cmim w=5.15u l=5.15u
* 20 k as in buffer.sp, 40 k differential on the tank
xrp cm gp vss rppd w=0.5u l=38u
* 20 k as in buffer.sp, 40 k differential on the tank
xrn cm gn vss rppd w=0.5u l=38u

* input pair
* gm/id 13.6 at 6.3 uA/um, gmid lv_nmos tt L 0.25; 6 um2 for 1.6 mV of offset sigma a device
xm1 clock_n gp src vss sg13_lv_nmos w=24u l=0.25u ng=12
* gm/id 13.6 at 6.3 uA/um, gmid lv_nmos tt L 0.25; 6 um2 for 1.6 mV of offset sigma a device
xm2 clock_p gn src vss sg13_lv_nmos w=24u l=0.25u ng=12
* 1.33 k, 0.4 V swing at 0.3 mA
xr1 vdd clock_n vss rppd w=2u l=10u
* 1.33 k, 0.4 V swing at 0.3 mA
xr2 vdd clock_p vss rppd w=2u l=10u
* 6.6x the 5 um reference: 0.3 mA at tt after the footer's 10 mV
xtail src tail_gate foot vss sg13_lv_nmos w=33u l=0.3u ng=6
* 10 mV at 0.3 mA
xfoot foot run vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* stopped nodes
* With run low every node inside a stack is pulled to vdd, so that none floats or creeps up
* through subthreshold current for tens of ns after run falls.
* 1 um, charges the node once when run falls
xfoot_up foot run vdd vdd sg13_lv_pmos w=1u l=0.13u
* 1 um, charges the node once when run falls
xsrc_up src run vdd vdd sg13_lv_pmos w=1u l=0.13u

* master and slave
xmaster vdd vss q_n q_p clock_p clock_n tail_gate run i_p i_n quad_latch
xslave vdd vss i_p i_n clock_n clock_p tail_gate run q_p q_n quad_latch

* outputs
xconverter_i vdd vss i_p i_n tail_gate run run_n lo_i_p lo_i_n quad_converter
xconverter_q vdd vss q_p q_n tail_gate run run_n lo_q_p lo_q_n quad_converter

* wire estimates
xw1 gp vss cparasitic c=3f
xw2 gn vss cparasitic c=3f
xw3 src vss cparasitic c=5f
xw4 clock_p vss cparasitic c=8f
xw5 clock_n vss cparasitic c=8f
xw6 tail_gate vss cparasitic c=5f
xw7 cm vss cparasitic c=3f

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
