* divide-by-4 for calibration, two tspc divide-by-2 stages on a gated supply

.subckt div4 vdd vss clk div_en out

* supply gate
* fo1 38 ps at slow, delay table inv wn 0.5; drives 17 fF of gate
xen_n en_n div_en vss vss sg13_lv_nmos w=0.5u l=0.13u
* pmos 2x the nmos, as in the delay table
xen_p en_n div_en vdd vdd sg13_lv_pmos w=1u l=0.13u
* 34 uA/um already at vsg 0.82 V (gm/id 6), gmid lv_pmos slow L 0.13: 25 mV mean drop at 0.1 mA
xhead vdiv en_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
* 0.2 pF, holds vdiv through the clock edges
xcdiv vdiv vss cap_cmim w=11.5u l=11.5u
* leakage only; 0.8 fF of gate, cgg 1.6 fF/um, gmid lv_nmos tt L 0.13
xdrain vdiv en_n vss vss sg13_lv_nmos w=0.5u l=0.13u
* leakage only; 0.8 fF of gate, cgg 1.6 fF/um, gmid lv_nmos tt L 0.13
xclamp out en_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* first stage at the lo frequency
xd1 vdiv vss clk q1 tspc_half
* fo1 36 ps at slow, delay table inv wn 1
xb1n clk2 q1 vss vss sg13_lv_nmos w=1u l=0.13u
* pmos 2x the nmos, as in the delay table
xb1p clk2 q1 vdiv vdiv sg13_lv_pmos w=2u l=0.13u

* second stage
xd2 vdiv vss clk2 q2 tspc_half
* fo1 36 ps at slow, delay table inv wn 1
xb2n out q2 vss vss sg13_lv_nmos w=1u l=0.13u
* pmos 2x the nmos, as in the delay table
xb2p out q2 vdiv vdiv sg13_lv_pmos w=2u l=0.13u

* wire estimates
xw1 clk vss cparasitic c=5f
xw2 q1 vss cparasitic c=2f
xw3 clk2 vss cparasitic c=3f
xw4 q2 vss cparasitic c=2f
xw5 out vss cparasitic c=5f
xw6 vdiv vss cparasitic c=5f

.ends div4

* tspc flip-flop with its inverted output fed back, toggling on each rising clock
.subckt tspc_half vdd vss clk q

* input latch
* pmos 2x the nmos, as in the delay table's tspc rows
xp1 p1 q vdd vdd sg13_lv_pmos w=2u l=0.13u
* pmos 2x the nmos, as in the delay table's tspc rows
xp2 s1 clk p1 vdd sg13_lv_pmos w=2u l=0.13u
* 87 ps clock to q and toggles to 6 GHz at slow, delay table tspc wn 1
xn1 s1 q vss vss sg13_lv_nmos w=1u l=0.13u

* precharged stage
* pmos 2x the nmos, as in the delay table's tspc rows
xp3 s2 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
* 87 ps clock to q and toggles to 6 GHz at slow, delay table tspc wn 1
xn2 s2 s1 n2 vss sg13_lv_nmos w=1u l=0.13u
* 87 ps clock to q and toggles to 6 GHz at slow, delay table tspc wn 1
xn3 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u

* output stage
* pmos 2x the nmos, as in the delay table's tspc rows
xp4 q s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 87 ps clock to q and toggles to 6 GHz at slow, delay table tspc wn 1
xn4 q clk n4 vss sg13_lv_nmos w=1u l=0.13u
* 87 ps clock to q and toggles to 6 GHz at slow, delay table tspc wn 1
xn5 n4 s2 vss vss sg13_lv_nmos w=1u l=0.13u

.ends tspc_half
