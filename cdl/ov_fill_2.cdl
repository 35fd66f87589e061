* ov_fill_2: rails, NWell and pSD continued over 2 sites, no devices
.SUBCKT ov_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
