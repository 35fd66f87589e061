* ov_tap_1: substrate tie to VSS and well tie to VDD, no devices
.SUBCKT ov_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
