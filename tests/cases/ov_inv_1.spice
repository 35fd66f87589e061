* ov_inv_1 for the ovchar tests: one kit device a side, no parasitics
.subckt ov_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends ov_inv_1
