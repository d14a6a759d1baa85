* Test case: hs_inv_1 with its NMOS alone
.subckt hs_inv_1 A Y VDD VSS VDDH
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends hs_inv_1
