* Test case: hs_inv_1 followed by a second subcircuit
.subckt hs_inv_1 A Y VDD VSS VDDH
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.42u l=0.13u
.ends hs_inv_1
.subckt hs_inv_1_copy A Y VDD VSS VDDH
.ends hs_inv_1_copy
