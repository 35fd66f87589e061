* pass_gate: A through a transmission gate onto a 300 fF node on S, CO tied low
.subckt pass_gate A B CI S CO VDD VSS
xn S VDD A VSS sg13_lv_nmos w=1u l=0.13u
xp S VSS A VDD sg13_lv_pmos w=2u l=0.13u
cnode S VSS 300f
xtie CO VDD VSS tie_low
.ends pass_gate

.subckt tie_low LO VDD VSS
xhi high high VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xlo LO high VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends tie_low
