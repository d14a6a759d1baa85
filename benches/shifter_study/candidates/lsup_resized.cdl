* lsup_resized: Y = A, the plain latch of hs_lsup_1 with shorter latch PMOS and two-finger pull-downs
.SUBCKT lsup_resized A Y VDD VSS VDDH
* input inverter on VDD
MN0 inb A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.23u L=0.13u
* pull-downs, two fingers each, driven from VDD only
MN1A outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN1B outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2A out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2B out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* cross-coupled latch on VDDH
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=1.6u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=1.6u
* output inverter on VDDH
MN3 Y outb VSS VSS sg13_hv_nmos W=0.3u L=0.45u
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
.ENDS lsup_resized
