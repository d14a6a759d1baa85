* hs_isolo_1: Y = A & !ISO, clamps Y to 0 while ISO is asserted
.SUBCKT hs_isolo_1 A ISO Y VDD VSS VDDH
* ISO inverter
MN0 isob ISO VSS VSS sg13_lv_nmos W=0.5u L=0.13u
MP0 isob ISO VDD VDD sg13_lv_pmos W=0.96u L=0.13u
* NAND of A and isob: with isob low the stack is open whatever A does
MN1 n1 A x VSS sg13_lv_nmos W=1.48u L=0.13u
MN2 x isob VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP1 n1 isob VDD VDD sg13_lv_pmos W=1.42u L=0.13u
MP2 n1 A VDD VDD sg13_lv_pmos W=1.42u L=0.13u
* output inverter
MN3 Y n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 Y n1 VDD VDD sg13_lv_pmos W=1.42u L=0.13u
.ENDS hs_isolo_1
