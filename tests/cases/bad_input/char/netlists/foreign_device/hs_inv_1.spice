* Test case: hs_inv_1 with a thick-oxide NMOS that its stick does not draw
.subckt hs_inv_1 A Y VDD VSS VDDH
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.42u l=0.13u
X2 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ends hs_inv_1
