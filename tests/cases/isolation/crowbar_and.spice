* hs_isolo_1 drawn as a plain AND for the isolation tests. A drives an inverter that ISO does not
* gate, followed by a NOR with ISO, so an A halfway between the rails draws crowbar current from
* VDD whatever ISO does.
.subckt hs_isolo_1 A ISO Y VDD VSS VDDH
xmn0 ab A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp0 ab A VDD VDD sg13_lv_pmos w=0.96u l=0.13u
xmn1 Y ab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmn2 Y ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 x ISO VDD VDD sg13_lv_pmos w=1.92u l=0.13u
xmp2 Y ab x VDD sg13_lv_pmos w=1.92u l=0.13u
.ends hs_isolo_1
