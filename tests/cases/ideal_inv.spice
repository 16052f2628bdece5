* An ideal inverter for deck tests: 10 fF on A, and Y driven through 10 kOhm
.subckt werom_ideal_inv Y A VDD VSS
cin A VSS 10f
bdrive drive VSS v = v(VDD, VSS) - v(A, VSS)
rout drive Y 10k
.ends werom_ideal_inv
