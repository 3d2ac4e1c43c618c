* oscillator core

.subckt core vdd vss tank_p tank_n vtune bank0 bank1 bank2 bankn0 bankn1 bankn2 vgn en_n tail_gate tail_source

* pmos pair, cross-coupled directly
* 5 uA/um at 0.75 mA, gm/id 13, gmid lv_pmos tt L 0.13
xmp1 tank_p tank_n vdd vdd sg13_lv_pmos w=150u l=0.13u ng=15
xmp2 tank_n tank_p vdd vdd sg13_lv_pmos w=150u l=0.13u ng=15

* nmos pair, cross-coupled through cap_cmim so that the stack fits 1.14 V
* 11.7 uA/um at 0.75 mA, gm/id 12.3, gmid lv_nmos tt L 0.13
xmn1 tank_p gate_n1 common vss sg13_lv_nmos w=64u l=0.13u ng=8
xmn2 tank_n gate_n2 common vss sg13_lv_nmos w=64u l=0.13u ng=8
* 10 times the 100 fF gate (1.55 fF/um, gmid lv_nmos tt L 0.13)
xcn1 tank_n gate_n1 cap_cmim w=25.8u l=25.8u
xcn2 tank_p gate_n2 cap_cmim w=25.8u l=25.8u
* 3 kohm, 7 nV/rtHz on each gate, under 5 % of the tank's loss
xrn1 gate_n1 vgn vss rppd w=0.5u l=5.7u
xrn2 gate_n2 vgn vss rppd w=0.5u l=5.7u
* gates held at vss while en is low, so the pair and tail stop and the tail gate keeps its bias
* 1 um, a few fF on the gate node
xclamp1 gate_n1 en_n vss vss sg13_lv_nmos w=1u l=0.13u
xclamp2 gate_n2 en_n vss vss sg13_lv_nmos w=1u l=0.13u

* varactor pair, accumulation-mode pmos in its own n-well on vtune
* 200 um2 each, sized for the halves of span and the tuning slope (tank bench)
xvar1 vtune gate_v1 vtune vtune sg13_lv_pmos w=400u l=0.5u ng=80
xvar2 vtune gate_v2 vtune vtune sg13_lv_pmos w=400u l=0.5u ng=80
* 4.6 pF, about twice the varactor's accumulation capacitance
xcv1 tank_p gate_v1 cap_cmim w=55.5u l=55.5u
xcv2 tank_n gate_v2 cap_cmim w=55.5u l=55.5u
* gates at vdd, 2.5 kohm: 17 ns with the gate node, 6.4 nV/rtHz, under 4 % of the tank's loss
xrv1 gate_v1 vdd vss rppd w=0.5u l=4.75u
xrv2 gate_v2 vdd vss rppd w=0.5u l=4.75u

* bank, three binary bits of one unit each side per lsb
xbit0 tank_p tank_n bank0 bankn0 vss bank_unit
xbit1a tank_p tank_n bank1 bankn1 vss bank_unit
xbit1b tank_p tank_n bank1 bankn1 vss bank_unit
xbit2a tank_p tank_n bank2 bankn2 vss bank_unit
xbit2b tank_p tank_n bank2 bankn2 vss bank_unit
xbit2c tank_p tank_n bank2 bankn2 vss bank_unit
xbit2d tank_p tank_n bank2 bankn2 vss bank_unit

* fixed capacitance, sets the band centre
xcfix tank_p tank_n cap_cmim w=21.9u l=21.9u

* tail, its gate bypassed locally so that it is ac ground at twice the carrier
* 10 uA/um at 1.5 mA, gm/id 12, gmid lv_nmos tt L 0.3, 1:30 from the 5 um reference
xtail common tail_gate tail_source vss sg13_lv_nmos w=150u l=0.3u ng=15
* 0.5 pF, 1.2 times the tail's gate capacitance
xctg tail_gate vss cap_cmim w=18u l=18u
* 0.22 pF brings the source node to about 0.41 pF, resonant with the
* degeneration coil near 4.28 GHz. The tail alone puts only 0.18 pF there.
xcts tail_source vss cap_cmim w=12u l=12u
* 2 pF on the common source holds the tail's drain up while a pair device
* conducts in reverse near the bottom of the swing
xccs common vss cap_cmim w=36u l=36u

* wire estimates
xwp tank_p vss cparasitic c=20f
xwn tank_n vss cparasitic c=20f
xwc common vss cparasitic c=10f
xws tail_source vss cparasitic c=10f
.ends core

* one lsb of the bank: 85 fF differential on less off
.subckt bank_unit tank_p tank_n bit bitn vss
* 180 fF each side, two in series give 90 fF differential
xca tank_p side_a cap_cmim w=11u l=11u
xcb tank_n side_b cap_cmim w=11u l=11u
* 25 ohm on, q 33 with 90 fF at 2.14 GHz
xsw side_a bit side_b vss sg13_lv_nmos w=20u l=0.13u ng=2
* switch nodes at vss when on, at vdd when off to reverse-bias the junctions
xra side_a bitn vss rppd w=0.5u l=38u
xrb side_b bitn vss rppd w=0.5u l=38u
.ends bank_unit
