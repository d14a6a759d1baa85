* hs_lsup_1: Y = A, level shifter from VDD to VDDH
.SUBCKT hs_lsup_1 A Y VDD VSS VDDH
* input inverter on VDD
MN0 inb A VSS VSS sg13_lv_nmos W=1.0u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.9u L=0.13u
* pull-downs, driven from VDD only
MN1 outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2 out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* cross-coupled latch on VDDH
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=2.4u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=2.4u
* output stage, pulled up from the latch and down straight from inb
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
MN3 Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN4 Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN5 Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN6 Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
.ENDS hs_lsup_1
