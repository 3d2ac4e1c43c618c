* cml buffer between the tank and the lo drivers

.subckt buffer vdd vss tank_p tank_n out_p out_n bias en en_n

* input common mode
* 10 k over 40 k: 0.8 vdd keeps the tail 90 mV above vdsat at slow
xrtop vdd cm vss rppd w=0.5u l=19u
* 10 k over 40 k, 24 uA
xrbot cm vss vss rppd w=0.5u l=77u
* 0.3 pF, 2.4 ns with the divider
xccm cm vss cap_cmim w=14u l=14u

* input coupling
* 60 fF, two thirds of the tank swing reaches the gate
xcp tank_p gp cap_cmim w=6.3u l=6.3u
* 60 fF, two thirds of the tank swing reaches the gate
xcn tank_n gn cap_cmim w=6.3u l=6.3u
* 20 k, 44 k differential at the tank with the pair
xrp cm gp vss rppd w=0.5u l=38u
* 20 k, 44 k differential at the tank with the pair
xrn cm gn vss rppd w=0.5u l=38u

* pair
* gm/id 11 at 17 uA/um, gmid lv_nmos tt L 0.13; 30 fF of gate
xm1 out_n gp src vss sg13_lv_nmos w=20u l=0.13u ng=10
* gm/id 11 at 17 uA/um, gmid lv_nmos tt L 0.13; 30 fF of gate
xm2 out_p gn src vss sg13_lv_nmos w=20u l=0.13u ng=10

* loads
* 700 ohm, 0.45 V swing at 0.65 mA
xr1 vdd out_n vss rppd w=2u l=5.1u
* 700 ohm, 0.45 V swing at 0.65 mA
xr2 vdd out_p vss rppd w=2u l=5.1u

* tail
* 13x the 5 um reference, 0.65 mA at tt: gm/id 11.5 at 10 uA/um, gmid lv_nmos tt L 0.3
xtail src tail_gate vss vss sg13_lv_nmos w=65u l=0.3u ng=13
* 0.2 pF, holds the gate against the 2f ripple on src
xctail tail_gate vss cap_cmim w=11.5u l=11.5u

* enable
* no dc current; 1.6 fF of gate, cgg 1.6 fF/um, gmid lv_nmos tt L 0.13
xsn bias en tail_gate vss sg13_lv_nmos w=1u l=0.13u
* no dc current; 1.4 fF of gate, cgg 1.4 fF/um, gmid lv_pmos tt L 0.13
xsp bias en_n tail_gate vdd sg13_lv_pmos w=1u l=0.13u
* 45 uA/um already at vgs 0.65 V (gm/id 8), gmid lv_nmos tt L 0.13: grounds 0.35 pF within 1 ns
xoff tail_gate en_n vss vss sg13_lv_nmos w=1u l=0.13u

* wire estimates
xw1 gp vss cparasitic c=3f
xw2 gn vss cparasitic c=3f
xw3 src vss cparasitic c=5f
xw4 out_p vss cparasitic c=5f
xw5 out_n vss cparasitic c=5f
xw6 tail_gate vss cparasitic c=3f
xw7 cm vss cparasitic c=3f

.ends buffer
