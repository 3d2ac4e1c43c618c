coil quality factors at their working frequencies
.options klu

xtank p n 0 tank_coil
xtail a 0 0 tail_coil
itank p n dc 0 ac 1
itail a 0 dc 0 ac 1

.control
ac lin 1 2.14e9 2.14e9
let zt = v(n) - v(p)
let tank_q_val = imag(zt) / real(zt)
let tank_l_val = imag(zt) / (2 * pi * 2.14e9)
echo "tank_q = $&tank_q_val"
echo "tank_l_h = $&tank_l_val"
ac lin 1 4.28e9 4.28e9
let tail_q_val = imag(v(a)) / real(v(a))
echo "tail_q = $&tail_q_val"
shell sh $ROOT/tools/cpu_seconds.sh
.endc
.end
