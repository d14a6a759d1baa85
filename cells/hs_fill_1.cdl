* hs_fill_1: fill of one site, no device
.SUBCKT hs_fill_1 VDD VSS VDDH
.ENDS hs_fill_1
