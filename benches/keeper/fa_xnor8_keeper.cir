* sch_fa_xnor8_keeper: ov_fa_xnor8_1 with a keeper on H in place of MP4, schematic only
*
* The 16 devices that stay are those of cdl/ov_fa_xnor8_1.cdl with the same names and sizes. XMN10
* and XMP10 invert H into HB, and XMP9, gated by HB, pulls H to VDD once the first XNOR has lifted
* it past that inverter's switching point in state A = B = 1. The keeper is off wherever H is low, so
* unlike MP4 it draws no current against the XNOR's pull-down paths.
*
* Device  Gate  Drain  Source  Role
* XMP1    A     H      VDD     first XNOR, inverter PMOS, ratioed against XMN2 (L 0.5 um)
* XMN1    A     H      B       first XNOR, inverter NMOS
* XMN2    B     H      A       first XNOR, pass NMOS
* XMP2    H     SC     VDD     second XNOR, inverter PMOS, ratioed against XMN4 (L 0.5 um)
* XMN3    H     SC     CI      second XNOR, inverter NMOS
* XMN4    CI    SC     H       second XNOR, pass NMOS
* XMN5    H     CC     A       carry mux, passes A while A = B
* XMP3    H     CC     CI      carry mux, passes CI while A ^ B
* XMP9    HB    H      VDD     added: keeper of H, in place of MP4
* XMN10   H     HB     VSS     added: HB inverter NMOS
* XMP10   H     HB     VDD     added: HB inverter PMOS (L 0.5 um)
* XMN6    SC    SB     VSS     restoring inverter of the sum
* XMP5    SC    SB     VDD     restoring inverter of the sum
* XMN7    CC    CB     VSS     restoring inverter of the carry
* XMP6    CC    CB     VDD     restoring inverter of the carry
* XMN8    SB    S      VSS     drive-1 inverter
* XMP7    SB    S      VDD     drive-1 inverter
* XMN9    CB    CO     VSS     drive-1 inverter
* XMP8    CB    CO     VDD     drive-1 inverter
*
* The static power hardly depends on the keeper's sizes, because the keeper and its inverter carry
* only leakage in every settled state. With each added device from 0.15 to 0.3 um wide and 0.13 to
* 1 um long (XMP10 up to 2 um), the mean over the eight states at tt moved by less than 0.3 nW in
* 10.57 uW (DC operating points, inputs through the kit's sg13g2_buf_1). We took the sizes of least
* power, every added device 0.15 um wide and XMP10 0.5 um long, and tests/test_keeper.py holds them
* to the truth bench and the bare-node margins at tt and ss.
.SUBCKT sch_fa_xnor8_keeper A B CI S CO VDD VSS
XMP1 H A VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
XMN1 H A B VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN2 H B A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP2 SC H VDD VDD sg13_lv_pmos w=0.30u l=0.50u ng=1 m=1
XMN3 SC H CI VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN4 SC CI H VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMN5 CC H A VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMP3 CC H CI VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XMP9 H HB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN10 HB H VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP10 HB H VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
XMN6 SB SC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP5 SB SC VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN7 CB CC VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP6 CB CC VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMN8 S SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP7 S SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN9 CO CB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP8 CO CB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS sch_fa_xnor8_keeper
