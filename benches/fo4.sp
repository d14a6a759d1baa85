* FO4 delay of hs_inv_1 and the kit's sg13g2_inv_1, each in a chain of its own copies
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vin in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)

* hs_inv_1: first stage and driver, each with a fanout of four, then the measured stage and its four loads
xhfirst in hshape vdd 0 vddh hs_inv_1
xhshapeload0 hshape hshapeload0 vdd 0 vddh hs_inv_1
xhshapeload1 hshape hshapeload1 vdd 0 vddh hs_inv_1
xhshapeload2 hshape hshapeload2 vdd 0 vddh hs_inv_1
xhdriver hshape hin vdd 0 vddh hs_inv_1
xhside0 hin hside0 vdd 0 vddh hs_inv_1
xhside1 hin hside1 vdd 0 vddh hs_inv_1
xhside2 hin hside2 vdd 0 vddh hs_inv_1
xhstage hin hout vdd 0 vddh hs_inv_1
xhload0 hout hload0 vdd 0 vddh hs_inv_1
xhload1 hout hload1 vdd 0 vddh hs_inv_1
xhload2 hout hload2 vdd 0 vddh hs_inv_1
xhload3 hout hload3 vdd 0 vddh hs_inv_1

* sg13g2_inv_1: first stage and driver, each with a fanout of four, then the measured stage and its four loads
xkfirst kshape in vdd 0 sg13g2_inv_1
xkshapeload0 kshapeload0 kshape vdd 0 sg13g2_inv_1
xkshapeload1 kshapeload1 kshape vdd 0 sg13g2_inv_1
xkshapeload2 kshapeload2 kshape vdd 0 sg13g2_inv_1
xkdriver kin kshape vdd 0 sg13g2_inv_1
xkside0 kside0 kin vdd 0 sg13g2_inv_1
xkside1 kside1 kin vdd 0 sg13g2_inv_1
xkside2 kside2 kin vdd 0 sg13g2_inv_1
xkstage kout kin vdd 0 sg13g2_inv_1
xkload0 kload0 kout vdd 0 sg13g2_inv_1
xkload1 kload1 kout vdd 0 sg13g2_inv_1
xkload2 kload2 kout vdd 0 sg13g2_inv_1
xkload3 kload3 kout vdd 0 sg13g2_inv_1

.tran 5p 2.2n 0 50p
.meas tran hs_inv_1_rise_s trig v(hin) val={vdd/2} fall=1 targ v(hout) val={vdd/2} rise=1
.meas tran hs_inv_1_fall_s trig v(hin) val={vdd/2} rise=1 targ v(hout) val={vdd/2} fall=1
.meas tran sg13g2_inv_1_rise_s trig v(kin) val={vdd/2} fall=1 targ v(kout) val={vdd/2} rise=1
.meas tran sg13g2_inv_1_fall_s trig v(kin) val={vdd/2} rise=1 targ v(kout) val={vdd/2} fall=1
.meas tran hs_inv_1_rise_ps param='hs_inv_1_rise_s*1e12'
.meas tran hs_inv_1_fall_ps param='hs_inv_1_fall_s*1e12'
.meas tran sg13g2_inv_1_rise_ps param='sg13g2_inv_1_rise_s*1e12'
.meas tran sg13g2_inv_1_fall_ps param='sg13g2_inv_1_fall_s*1e12'
.end
