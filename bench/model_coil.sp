model coil: admittance of the tank coil alone, with its loss and its own capacitance

xcoil p n 0 tank_coil
* 1 Gohm gives the coil's nodes a dc path
rground p 0 1g
idrive n p dc 0 ac 1

* up to three times the highest band
.control
ac lin 131 1.5e9 8e9
let admittance = 1 / (v(p) - v(n))
let conductance = real(admittance)
let susceptance = imag(admittance)
set wr_singlescale
set wr_vecnames
wrdata coil.txt conductance susceptance
.endc
.end
