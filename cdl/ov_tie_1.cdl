* ov_tie_1: tie cell, HI held high and LO held low by devices whose gates sit on diode-connected nodes
.SUBCKT ov_tie_1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 nlo nlo VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 nhi nhi VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP1 HI nlo VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 LO nhi VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
