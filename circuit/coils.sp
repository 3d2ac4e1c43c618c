* lumped coil models, drawn outside the core

* tank coil, 3 nH differential, q 15 at 2.14 GHz
* loss is split between the winding's dc resistance and a parallel term
* for the ac loss (skin and substrate), so q falls off both sides of 2.14 GHz
.subckt tank_coil p n vss
l1 p a 3n
r1 a n 1.0
rp p n 1000
* winding-to-winding and each side to substrate
cw p n 15f
cp p vss 40f
cn n vss 40f
.ends tank_coil

* tail degeneration coil, 3.4 nH, q 10 at 4.28 GHz
.subckt tail_coil a b vss
l1 a m 3.4n
r1 m b 3.0
rp a b 1500
* substrate capacitance counts in the tail source's 0.41 pF
ca a vss 25f
.ends tail_coil
