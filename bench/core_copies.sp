* lone copies of core devices, their terminals held at the core's net voltages
* by unit vcvs so that they draw nothing from the core. Keep each size equal to
* its device in circuit/core.sp; the benches' copy_error figures fail otherwise.

* xtail
.subckt tail_copy drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xm d g s 0 sg13_lv_nmos w=150u l=0.3u ng=15
.ends tail_copy

* xmn1 and xmn2, each one device of both halves' fingers
.subckt nmos_pair_copy drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xm d g s 0 sg13_lv_nmos w=64u l=0.13u ng=8
.ends nmos_pair_copy

* xmp1 and xmp2, each one device of both halves' fingers
.subckt pmos_pair_copy drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xm d g s s sg13_lv_pmos w=150u l=0.13u ng=20
.ends pmos_pair_copy
