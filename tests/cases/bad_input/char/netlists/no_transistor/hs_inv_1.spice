* Test case: hs_inv_1 with its ports and no transistor
.subckt hs_inv_1 A Y VDD VSS VDDH
Cw0 A VSS 1e-15
.ends hs_inv_1
