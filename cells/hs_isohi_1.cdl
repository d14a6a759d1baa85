* hs_isohi_1: Y = A | ISO, clamps Y to 1 while ISO is asserted
.SUBCKT hs_isohi_1 A ISO Y VDD VSS VDDH
* NOR of A and ISO: with ISO high the PMOS stack is open whatever A does
MN0 n1 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MN1 n1 ISO VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP0 x ISO VDD VDD sg13_lv_pmos W=1.92u L=0.13u
MP1 n1 A x VDD sg13_lv_pmos W=1.92u L=0.13u
* output inverter
MN2 Y n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP2 Y n1 VDD VDD sg13_lv_pmos W=1.42u L=0.13u
.ENDS hs_isohi_1
