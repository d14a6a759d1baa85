* hs_lsup_4: Y = A, level shifter from VDD to VDDH, drive 4
.SUBCKT hs_lsup_4 A Y VDD VSS VDDH
* input inverter on VDD
MN0A inb A VSS VSS sg13_lv_nmos W=1.1u L=0.13u
MN0B inb A VSS VSS sg13_lv_nmos W=1.1u L=0.13u
MP0A inb A VDD VDD sg13_lv_pmos W=2.1u L=0.13u
MP0B inb A VDD VDD sg13_lv_pmos W=2.1u L=0.13u
* pull-downs, driven from VDD only
MN1A outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN1B outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2A out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2B out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* cross-coupled latch on VDDH
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=1.1u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=1.1u
* output stage, pulled up from the latch and down straight from inb
MP3A Y outb VDDH VDDH sg13_hv_pmos W=0.64u L=0.4u
MP3B Y outb VDDH VDDH sg13_hv_pmos W=0.64u L=0.4u
MP3C Y outb VDDH VDDH sg13_hv_pmos W=0.64u L=0.4u
MP3D Y outb VDDH VDDH sg13_hv_pmos W=0.64u L=0.4u
MN3A Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3B Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3C Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3D Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3E Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3F Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3G Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3H Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
.ENDS hs_lsup_4
