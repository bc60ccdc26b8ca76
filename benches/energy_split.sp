* hvinv_4 driving 1 pF at the typical corner: supply energy over one full cycle against C VDD^2
* run from benches/ with the kit's .spiceinit beside it and PDK=ihp-sg13g2, after make
.lib cornerMOShv.lib mos_tt
.include ../build/extracted/hvinv_4.spice
.temp 25
Vdd vdd 0 3.3
Va a 0 pulse(0 3.3 1n 0.2n 0.2n 20n 40n)
X1 a y vdd 0 hvinv_4
Cl y 0 1p
.tran 5p 45n
.control
run
let p = -3.3*i(vdd)
meas tran e_cycle integ p from=0.5n to=40.5n
let cv2 = 1e-12*3.3*3.3
print e_cycle cv2 e_cycle-cv2
.endc
.end
