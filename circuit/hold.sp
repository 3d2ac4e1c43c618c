* hold switch from the calibration voltage to the tuning line

* vtune carries at most 100 pF
.subckt hold vdd vss vcal vtune hold

* complement
* fo1 32 ps at slow, delay table inv wn 2; drives the 240 um pmos gate within 1 ns
xinv_n hold_n hold vss vss sg13_lv_nmos w=2u l=0.13u
* pmos 2x the nmos, as in the delay table
xinv_p hold_n hold vdd vdd sg13_lv_pmos w=4u l=0.13u

* transmission gate
* vgs 0.54 V at mid-rail at slow, gm/id 17 at 5.5 uA/um, gmid lv_nmos slow L 0.13; settles 100 pF in 83 ns
xn vcal hold vtune vss sg13_lv_nmos w=120u l=0.13u ng=30
* vsg 0.6 V at mid-rail at slow, gm/id 15 at 4.2 uA/um, gmid lv_pmos slow L 0.13; 2x the nmos
xp vcal hold_n vtune vdd sg13_lv_pmos w=240u l=0.13u ng=60

* wire estimates
xw1 hold_n vss cparasitic c=5f
xw2 vcal vss cparasitic c=5f
xw3 vtune vss cparasitic c=5f

.ends hold
