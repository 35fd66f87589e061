* kit_fa_ref: the kit reference of the comparison bench, a full adder of the kit's own cells
* S = xor(xor(A, B), CI) and CO = mux(A0 = A, A1 = CI, S = A ^ B)
.subckt kit_fa_ref A B CI S CO VDD VSS
xp p A B VDD VSS sg13g2_xor2_1
xs S p CI VDD VSS sg13g2_xor2_1
xc CO A CI p VDD VSS sg13g2_mux2_1
.ends kit_fa_ref
