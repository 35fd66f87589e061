* load_buffer: A through two inverters onto a 2 pF load on S, CO tied low
.subckt load_buffer A B CI S CO VDD VSS
xn1 an A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp1 an A VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 S an VSS VSS sg13_lv_nmos w=4u l=0.13u
xp2 S an VDD VDD sg13_lv_pmos w=8u l=0.13u
cload S VSS 2p
xtie CO VDD VSS tie_low
.ends load_buffer

.subckt tie_low LO VDD VSS
xhi high high VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xlo LO high VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends tie_low
