* oscillator core

.subckt core vdd vss tank_p tank_n vtune bank0 bank1 bank2 bankn0 bankn1 bankn2 vgn en_n tail_gate tail_source vvar

* pmos pair, cross-coupled directly
* 5 uA/um at 0.75 mA, gm/id 13, gmid lv_pmos tt L 0.13
* each drawn as two halves of 10 fingers, interleaved a b b a about the centre
xmp1a tank_p tank_n vdd vdd sg13_lv_pmos w=75u l=0.13u ng=10
xmp1b tank_p tank_n vdd vdd sg13_lv_pmos w=75u l=0.13u ng=10
xmp2a tank_n tank_p vdd vdd sg13_lv_pmos w=75u l=0.13u ng=10
xmp2b tank_n tank_p vdd vdd sg13_lv_pmos w=75u l=0.13u ng=10

* nmos pair, cross-coupled through cap_cmim so that the stack fits 1.14 V
* 11.7 uA/um at 0.75 mA, gm/id 12.3, gmid lv_nmos tt L 0.13
* each drawn as two halves of 4 fingers, interleaved a b b a about the centre
xmn1a tank_p gate_n1 common vss sg13_lv_nmos w=32u l=0.13u ng=4
xmn1b tank_p gate_n1 common vss sg13_lv_nmos w=32u l=0.13u ng=4
xmn2a tank_n gate_n2 common vss sg13_lv_nmos w=32u l=0.13u ng=4
xmn2b tank_n gate_n2 common vss sg13_lv_nmos w=32u l=0.13u ng=4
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
* each drawn as two rows of 40 fingers above its coupling cap
xvar1a vtune gate_v1 vtune vtune sg13_lv_pmos w=200u l=0.5u ng=40
xvar1b vtune gate_v1 vtune vtune sg13_lv_pmos w=200u l=0.5u ng=40
xvar2a vtune gate_v2 vtune vtune sg13_lv_pmos w=200u l=0.5u ng=40
xvar2b vtune gate_v2 vtune vtune sg13_lv_pmos w=200u l=0.5u ng=40
* 4.6 pF, about twice the varactor's accumulation capacitance
xcv1 tank_p gate_v1 cap_cmim w=55.5u l=55.5u
xcv2 tank_n gate_v2 cap_cmim w=55.5u l=55.5u
* gates at vvar (vdd at dc, filtered in the bias), 2.5 kohm: 17 ns with the gate node,
* 6.4 nV/rtHz, under 4 % of the tank's loss
xrv1 gate_v1 vvar vss rppd w=0.5u l=4.75u
xrv2 gate_v2 vvar vss rppd w=0.5u l=4.75u

* bank, three binary bits of one unit each side per lsb
xbit0 tank_p tank_n bank0 bankn0 vss bank_unit
xbit1a tank_p tank_n bank1 bankn1 vss bank_unit
xbit1b tank_p tank_n bank1 bankn1 vss bank_unit
xbit2a tank_p tank_n bank2 bankn2 vss bank_unit
xbit2b tank_p tank_n bank2 bankn2 vss bank_unit
xbit2c tank_p tank_n bank2 bankn2 vss bank_unit
xbit2d tank_p tank_n bank2 bankn2 vss bank_unit

* fixed capacitance, sets the band centre on the extracted core between the
* crossings' band edges; two halves with their plates crossed, so that each
* tank net has one top and one bottom plate
xcfix1 tank_p tank_n cap_cmim w=15.8u l=15.8u
xcfix2 tank_n tank_p cap_cmim w=15.8u l=15.8u

* tail, its gate bypassed locally so that it is ac ground at twice the carrier
* 10 uA/um at 1.5 mA, gm/id 12, gmid lv_nmos tt L 0.3, 1:30 from the 5 um reference
xtail common tail_gate tail_source vss sg13_lv_nmos w=150u l=0.3u ng=15
* 0.5 pF, 1.2 times the tail's gate capacitance
xctg tail_gate vss cap_cmim w=18u l=18u
* 0.18 pF tunes the source node with the degeneration coil to 4.28 GHz on the
* extracted core (tailnoise bench). The tail alone puts only 0.18 pF there.
xcts tail_source vss cap_cmim w=11u l=11u
* 2 pF on the common source holds the tail's drain up while a pair device
* conducts in reverse near the bottom of the swing
xccs common vss cap_cmim w=36u l=36u

.ends core

* one lsb of the bank: 85 fF differential on less off
.subckt bank_unit tank_p tank_n bit bitn vss
* 180 fF each side, two in series give 90 fF differential
xca tank_p side_a cap_cmim w=11u l=11u
xcb tank_n side_b cap_cmim w=11u l=11u
* 25 ohm on, q 33 with 90 fF at 2.14 GHz
xsw side_a bit side_b vss sg13_lv_nmos w=20u l=0.13u ng=2
* switch nodes at vss when on, at vdd when off to reverse-bias the junctions
* each 38 um drawn as three segments in series, so that the unit is one cap high
xra1 side_a mid_a1 vss rppd w=0.5u l=12.66u
xra2 mid_a1 mid_a2 vss rppd w=0.5u l=12.66u
xra3 mid_a2 bitn vss rppd w=0.5u l=12.66u
xrb1 side_b mid_b1 vss rppd w=0.5u l=12.66u
xrb2 mid_b1 mid_b2 vss rppd w=0.5u l=12.66u
xrb3 mid_b2 bitn vss rppd w=0.5u l=12.66u
.ends bank_unit
