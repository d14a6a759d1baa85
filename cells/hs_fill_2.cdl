* hs_fill_2: fill of two sites, no device
.SUBCKT hs_fill_2 VDD VSS VDDH
.ENDS hs_fill_2
