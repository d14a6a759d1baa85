* hs_lsdn_2 with its input inverter in thin oxide, the sizes unchanged. With A at 3.6 V the
* PMOS have 3.6 V from gate to drain, and their drains leak into the VDD well.
.subckt hs_lsdn_2 A Y VDD VSS VDDH
xmn0 ab A VSS VSS sg13_lv_nmos w=0.3u l=0.45u
xmp0 ab A VDD VDD sg13_lv_pmos w=1.55u l=0.4u
xmp1 ab A VDD VDD sg13_lv_pmos w=1.55u l=0.4u
xmp2 ab A VDD VDD sg13_lv_pmos w=1.55u l=0.4u
xmp3 ab A VDD VDD sg13_lv_pmos w=1.55u l=0.4u
xmn1 Y ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xmn2 Y ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xmp4 Y ab VDD VDD sg13_lv_pmos w=1.42u l=0.13u
xmp5 Y ab VDD VDD sg13_lv_pmos w=1.42u l=0.13u
.ends hs_lsdn_2
