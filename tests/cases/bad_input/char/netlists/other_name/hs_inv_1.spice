* Test case: the subcircuit of hs_inv_2 in the place of hs_inv_1's
.subckt hs_inv_2 A Y VDD VSS VDDH
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.42u l=0.13u
.ends hs_inv_2
