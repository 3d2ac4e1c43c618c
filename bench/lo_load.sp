* lo load: the gates of a passive mixer quad, two switches a side, plus wire
.subckt lo_load lo_p lo_n vss
vmix mix vss 0.6
xsp1 mix lo_p mix vss sg13_lv_nmos w=8u l=0.13u
xsp2 mix lo_p mix vss sg13_lv_nmos w=8u l=0.13u
xsn1 mix lo_n mix vss sg13_lv_nmos w=8u l=0.13u
xsn2 mix lo_n mix vss sg13_lv_nmos w=8u l=0.13u
xwp lo_p vss cparasitic c=20f
xwn lo_n vss cparasitic c=20f
.ends lo_load
