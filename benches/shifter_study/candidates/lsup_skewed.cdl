* lsup_skewed: Y = A, the latch of lsup_resized with an output inverter that switches low on outb
.SUBCKT lsup_skewed A Y VDD VSS VDDH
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
* output inverter on VDDH, its NMOS four times that of hs_lsup_1
MN3 Y outb VSS VSS sg13_hv_nmos W=1.2u L=0.45u
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
.ENDS lsup_skewed
