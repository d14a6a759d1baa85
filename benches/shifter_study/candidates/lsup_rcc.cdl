* lsup_rcc: Y = A, a regulated cross-coupled pull-up beside a weak cross-coupled keeper
* The pull-up follows "Low Power and High Speed Voltage Level Shifter Based on Cross Coupled Pull
* Up Network", sections Reference Circuit and Waveforms and Netlist. Each inner node is pulled up
* through a PMOS gated by the node itself in series with one gated by the other node, so the
* stack is off while the node is high and the pull-down that flips it meets no strong PMOS.
.SUBCKT lsup_rcc A Y VDD VSS VDDH
* input inverter on VDD
MN0 inb A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.23u L=0.13u
* pull-downs, driven from VDD only
MN1 outb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2 out inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
* regulated stacks, self-gated at VDDH and cross-gated at the node
MS1 rb outb VDDH VDDH sg13_hv_pmos W=0.3u L=0.4u
MC1 outb out rb VDDH sg13_hv_pmos W=0.3u L=0.4u
MS2 r out VDDH VDDH sg13_hv_pmos W=0.3u L=0.4u
MC2 out outb r VDDH sg13_hv_pmos W=0.3u L=0.4u
* weak cross-coupled keeper, which takes the high node the last threshold to VDDH
MP1 outb out VDDH VDDH sg13_hv_pmos W=0.3u L=2u
MP2 out outb VDDH VDDH sg13_hv_pmos W=0.3u L=2u
* output inverter on VDDH
MN3 Y outb VSS VSS sg13_hv_nmos W=0.6u L=0.45u
MP3 Y outb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
.ENDS lsup_rcc
