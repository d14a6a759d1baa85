* hs_lsdn_2: Y = A, level shifter from VDDH to VDD, drive 2
.SUBCKT hs_lsdn_2 A Y VDD VSS VDDH
* thick-oxide input inverter on VDD, four PMOS fingers
MN0 ab A VSS VSS sg13_hv_nmos W=0.3u L=0.45u
MP0 ab A VDD VDD sg13_hv_pmos W=1.55u L=0.4u
MP1 ab A VDD VDD sg13_hv_pmos W=1.55u L=0.4u
MP2 ab A VDD VDD sg13_hv_pmos W=1.55u L=0.4u
MP3 ab A VDD VDD sg13_hv_pmos W=1.55u L=0.4u
* output inverter of drive 2, two fingers
MN1 Y ab VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 Y ab VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP4 Y ab VDD VDD sg13_lv_pmos W=1.42u L=0.13u
MP5 Y ab VDD VDD sg13_lv_pmos W=1.42u L=0.13u
.ENDS hs_lsdn_2
