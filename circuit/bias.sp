* bias

.subckt bias vdd vss iref en tail_gate filtered vgn

* enable complement
* 1 um / 2 um, light load on en
xinvn en_n en vss vss sg13_lv_nmos w=1u l=0.13u
xinvp en_n en vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference diode, 1:30 to the tail
* 10 uA/um at 50 uA, gm/id 11.5, gmid lv_nmos tt L 0.3
xref iref iref vss vss sg13_lv_nmos w=5u l=0.3u

* filter, 2 kohm and 10 pF, stays charged while en is low
xrf iref filtered vss rppd w=1u l=7.7u
xcf filtered vss cap_cmim w=82u l=82u

* enable switch to the tail gate, which alone is grounded while en is low
* 10 um each side, under 300 ohm at the slow corner against 1 pF of gate
xpassn filtered en tail_gate vss sg13_lv_nmos w=10u l=0.13u ng=2
xpassp filtered en_n tail_gate vdd sg13_lv_pmos w=10u l=0.13u ng=2
* 2 um, empties the gate in a few nanoseconds
xoff tail_gate en_n vss vss sg13_lv_nmos w=2u l=0.13u

* replica current, 25 uA from the reference through a pmos mirror
* half the reference width, same density
xsink mirror_p filtered vss vss sg13_lv_nmos w=2.5u l=0.3u
* 2.5 uA/um at 25 uA, gm/id 10, gmid lv_pmos tt L 0.5
xmp_diode mirror_p mirror_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmp_out vgn mirror_p vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* replica of one pair nmos at its density over a resistor that stands for the tail's vds
* 1/30 of a pair nmos, 25 uA against its 0.75 mA
xrep vgn vgn replica_source vss sg13_lv_nmos w=2.13u l=0.13u
* 13.5 kohm, 0.34 V at 25 uA
xrrep replica_source vss vss rppd w=0.5u l=25.7u
* 2 pF, holds vgn against the pair's gate resistors
xcg vgn vss cap_cmim w=36u l=36u

* wire estimates
xwt tail_gate vss cparasitic c=10f
.ends bias
