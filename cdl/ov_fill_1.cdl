* ov_fill_1: rails, NWell and pSD continued over 1 site, no devices
.SUBCKT ov_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
