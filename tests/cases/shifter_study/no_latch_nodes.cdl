* A candidate whose latch nodes are named x and xb, so hasp-contention cannot probe them
.SUBCKT no_latch_nodes A Y VDD VSS VDDH
MN0 inb A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 inb A VDD VDD sg13_lv_pmos W=1.23u L=0.13u
MN1 xb A VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MN2 x inb VSS VSS sg13_hv_nmos W=2.2u L=0.45u
MP1 xb x VDDH VDDH sg13_hv_pmos W=0.3u L=2u
MP2 x xb VDDH VDDH sg13_hv_pmos W=0.3u L=2u
MN3 Y xb VSS VSS sg13_hv_nmos W=0.3u L=0.45u
MP3 Y xb VDDH VDDH sg13_hv_pmos W=0.68u L=0.4u
.ENDS no_latch_nodes
