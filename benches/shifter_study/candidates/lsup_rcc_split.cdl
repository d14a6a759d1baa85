* lsup_rcc_split: Y = A, the regulated pull-up of lsup_rcc with the output stage of lsup_split
* The pull-up follows "Low Power and High Speed Voltage Level Shifter Based on Cross Coupled Pull
* Up Network", sections Reference Circuit and Waveforms and Netlist, as in lsup_rcc.
.SUBCKT lsup_rcc_split A Y VDD VSS VDDH
* input inverter on VDD
MN0 inb A VSS VSS sg13_lv_nmos W=1.0u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.9u L=0.13u
* pull-downs, driven from VDD only
MN1 outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2 out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* regulated stacks, self-gated at VDDH and cross-gated at the node
MS1 rb outb VDDH VDDH sg13_hv_pmos W=0.3u L=0.4u
MC1 outb out rb VDDH sg13_hv_pmos W=0.3u L=0.4u
MS2 r out VDDH VDDH sg13_hv_pmos W=0.3u L=0.4u
MC2 out outb r VDDH sg13_hv_pmos W=0.3u L=0.4u
* weak cross-coupled keeper
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=2u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=2u
* output stage, pulled up from the latch and down straight from inb
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
MN3A Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN3B Y inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
.ENDS lsup_rcc_split
