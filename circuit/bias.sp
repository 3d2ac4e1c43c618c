* bias

.subckt bias vdd vss iref en done tail_gate vgn vvar

* control complements
* 1 um / 2 um, light load on en and done
xen_n en_n en vss vss sg13_lv_nmos w=1u l=0.13u
xen_p en_n en vdd vdd sg13_lv_pmos w=2u l=0.13u
xdone_n done_n done vss vss sg13_lv_nmos w=1u l=0.13u
xdone_p done_n done vdd vdd sg13_lv_pmos w=2u l=0.13u

* reference diode, 1:30 to the tail, also the buffer's tail reference
* 10 uA/um at 50 uA, gm/id 11.5, gmid lv_nmos tt L 0.3; 12 nV/rtHz at 1 MHz, 250 times below after the filter
xref iref iref vss vss sg13_lv_nmos w=5u l=0.3u

* tail filter, 1 Mohm and 40 pF, pole near 4 kHz; 0.5 nV/rtHz at 1 MHz from the resistor
* rhigh and cap_cmim, because a mos capacitor's gate leakage through 1 Mohm would move the tail current
* between the two modes. No switch sits after the filter: its thermal noise would reach the tail gate.
xrf iref tail_gate vss rhigh w=0.5u l=338u
xcf tail_gate vss cap_cmim w=164u l=164u
* bypass while done is low, 1.3 kohm at the slow corner beside the diode's 1.7 kohm
xbypass_tn iref done_n tail_gate vss sg13_lv_nmos w=8u l=0.13u ng=2
xbypass_tp iref done tail_gate vdd sg13_lv_pmos w=16u l=0.13u ng=4

* replica current, 200 uA from the reference through a pmos mirror
* four times the reference width, same density
xsink mirror_p iref vss vss sg13_lv_nmos w=20u l=0.3u ng=4
* 2.5 uA/um at 200 uA, gm/id 10, gmid lv_pmos tt L 0.5
xmirror_diode mirror_p mirror_p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
xmirror_out replica mirror_p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16

* replica of one pair nmos at its density over a resistor that stands for the tail's vds
* 200 uA against the pair device's 0.75 mA; about 2 kohm at vgn, so that vgn recovers from the
* pair's gate charge at enable in tens of ns in calibrate mode
xrep replica replica replica_source vss sg13_lv_nmos w=17u l=0.13u ng=4
* 1.7 kohm, 0.34 V at 200 uA
xrrep replica_source vss vss rppd w=2u l=12u

* vgn filter, 500 kohm and 10 pF, pole near 32 kHz; 2.9 nV/rtHz at 1 MHz from the resistor
xrg replica vgn_filtered vss rhigh w=0.5u l=169u
xcg vgn_filtered vss cap_cmim w=82u l=82u
* bypass while done is low
xbypass_gn replica done_n vgn_filtered vss sg13_lv_nmos w=8u l=0.13u ng=2
xbypass_gp replica done vgn_filtered vdd sg13_lv_pmos w=16u l=0.13u ng=4

* vgn to the pair's gate resistors while en is high; open while en is low, so that the core's
* gate clamps do not discharge the filter
* vsg 0.9 V, 360 ohm at the slow corner
xvgn_switch vgn_filtered en_n vgn vdd sg13_lv_pmos w=10u l=0.13u ng=2

* varactor gate bias, vdd at dc through 2 Mohm and filtered by 25 pF to vss, pole near 2 kHz with
* the gates. Above it the varactors' coupling caps (2 x 4.6 pF to the tank, whose common mode follows
* vdd) put about a quarter of vdd's variation on vvar, which cancels most of the pushing through
* the common mode (the model bench's supply steps)
xrv vdd vvar vss rhigh w=0.5u l=676u
xcvs vvar vss cap_cmim w=129u l=129u
* bypass while done is low, so that vvar follows vdd at power-up and during calibration;
* about 75 ohm at the slow corner, 2 ns with the filter, so that the varactor gates' charge
* at start-up and at each band switch leaves vvar within the gates' own settling
xbypass_v vvar done vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8

* wire estimates
xwt tail_gate vss cparasitic c=10f
xwv vgn vss cparasitic c=10f
xwvv vvar vss cparasitic c=10f
.ends bias
