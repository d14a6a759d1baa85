* hs_fill_4: fill of four sites, no device
.SUBCKT hs_fill_4 VDD VSS VDDH
.ENDS hs_fill_4
