* Test case: hs_inv_1 with its NMOS on an M line, as if the kit's device were a model
.subckt hs_inv_1 A Y VDD VSS VDDH
M0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.42u l=0.13u
.ends hs_inv_1
