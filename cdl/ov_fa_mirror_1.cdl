* ov_fa_mirror_1: 28-transistor mirror full adder, S = A ^ B ^ CI, CO = A&B | CI&(A^B)
*
* The 24-transistor mirror core gives the inverted carry CON and the inverted sum SN, and two
* drive-1 inverters restore S and CO. The PMOS network of each stage is the mirror of its NMOS
* network, so every series stack has the same order in both.
*
* Device  Stage  Gate  Role
* MN1     carry  A     generate stack, next to VSS
* MN2     carry  B     generate stack, next to CON
* MN3     carry  A     propagate pair A || B to node X
* MN4     carry  B     propagate pair A || B to node X
* MN5     carry  CI    propagate, X to CON
* MN6     sum    CI    three-input stack, next to SN
* MN7     sum    B     three-input stack
* MN8     sum    A     three-input stack, next to VSS
* MN9     sum    CI    A || B || CI to node Z
* MN10    sum    B     A || B || CI to node Z
* MN11    sum    A     A || B || CI to node Z
* MN12    sum    CON   Z to SN
* MN13    output SN    S inverter
* MN14    output CON   CO inverter
* MP1 to MP14 mirror MN1 to MN14 with VDD, Y and W in place of VSS, X and Z.
*
* Core NMOS 0.64 um and core PMOS 0.96 um; the output inverters are the x1 stage of the kit,
* 0.74 um and 1.12 um. Every device is drawn as one finger of L = 0.13 um.
.SUBCKT ov_fa_mirror_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MN1 N1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN2 CON B N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN3 X A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN4 X B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN5 CON CI X VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP1 P1 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP2 CON B P1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP3 Y A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP4 Y B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP5 CON CI Y VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN6 SN CI N3 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN7 N3 B N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN8 N2 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN9 Z CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN10 Z B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN11 Z A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MN12 SN CON Z VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP6 SN CI P3 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP7 P3 B P2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP8 P2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP9 W CI VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP10 W B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP11 W A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MP12 SN CON W VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN13 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN14 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP14 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
