* clock buffer of the quadrature divider, on the tank in both modes

.subckt quad_input vdd vss tank_p tank_n iref run run_n tail_gate clock_p clock_n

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

* wire estimates
xw1 gp vss cparasitic c=3f
xw2 gn vss cparasitic c=3f
xw3 src vss cparasitic c=5f
xw4 clock_p vss cparasitic c=8f
xw5 clock_n vss cparasitic c=8f
xw6 tail_gate vss cparasitic c=5f
xw7 cm vss cparasitic c=3f

.ends quad_input
