* lsup_first: Y = A, hs_lsup_1 as first built: the plain latch with long latch PMOS
.SUBCKT lsup_first A Y VDD VSS VDDH
* input inverter on VDD
MN0 inb A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.23u L=0.13u
* pull-downs, driven from VDD only
MN1 outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2 out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* cross-coupled latch on VDDH
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=2u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=2u
* output inverter on VDDH
MN3 Y outb VSS VSS sg13_hv_nmos W=0.3u L=0.45u
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
.ENDS lsup_first
