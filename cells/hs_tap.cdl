* hs_tap: well and substrate ties
.SUBCKT hs_tap VDD VSS VDDH
.ENDS hs_tap
