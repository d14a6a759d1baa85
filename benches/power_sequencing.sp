* hs_lsup_1 power sequencing: VDD and VDDH ramped in both orders, A held at 0 and at 1
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16

* Each supply ramps from 0 V in 10 us, the second one 20 us after the first is up. Y and the
* settled current are read 30 us after the second supply is up.
.param ramp=10u first=5u second=35u final=75u

* VDD first
vvdd_vf vdd_vf 0 pwl(0 0 {first} 0 {first+ramp} {vdd})
vvddh_vf vddh_vf 0 pwl(0 0 {second} 0 {second+ramp} {vddh})

* VDDH first
vvdd_hf vdd_hf 0 pwl(0 0 {second} 0 {second+ramp} {vdd})
vvddh_hf vddh_hf 0 pwl(0 0 {first} 0 {first+ramp} {vddh})

* A at 0, or at 1 as a copy of its own VDD. Each instance draws VDDH through its own ammeter.
xvf0 0 y_vf0 vdd_vf 0 vddh_vf0 hs_lsup_1
xvf1 a_vf1 y_vf1 vdd_vf 0 vddh_vf1 hs_lsup_1
xhf0 0 y_hf0 vdd_hf 0 vddh_hf0 hs_lsup_1
xhf1 a_hf1 y_hf1 vdd_hf 0 vddh_hf1 hs_lsup_1
ea_vf1 a_vf1 0 vdd_vf 0 1
ea_hf1 a_hf1 0 vdd_hf 0 1
visense_vf0 vddh_vf vddh_vf0 0
visense_vf1 vddh_vf vddh_vf1 0
visense_hf0 vddh_hf vddh_hf0 0
visense_hf1 vddh_hf vddh_hf1 0

* The run goes 1 us past the last reading, because a find at the very end of a run falls out of it
.tran 10n {final+1u} 0 100n

* Y against its correct value once both supplies are up
.meas tran y_vf0 find v(y_vf0) at={final}
.meas tran y_vf1 find v(y_vf1) at={final}
.meas tran y_hf0 find v(y_hf0) at={final}
.meas tran y_hf1 find v(y_hf1) at={final}
.meas tran lsup_1_seq_y_error_pct param='100*max(max(abs(y_vf0), abs(vddh-y_vf1)), max(abs(y_hf0), abs(vddh-y_hf1)))/vddh'

* VDDH current: peak over the whole run
.meas tran peak_vf0 max i(visense_vf0)
.meas tran peak_vf1 max i(visense_vf1)
.meas tran peak_hf0 max i(visense_hf0)
.meas tran peak_hf1 max i(visense_hf1)
.meas tran lsup_1_seq_ivddh_peak_ua param='1e6*max(max(peak_vf0, peak_vf1), max(peak_hf0, peak_hf1))'

* Settled, over the last 10 us
.meas tran settled_vf0 avg i(visense_vf0) from={final-10u} to={final}
.meas tran settled_vf1 avg i(visense_vf1) from={final-10u} to={final}
.meas tran settled_hf0 avg i(visense_hf0) from={final-10u} to={final}
.meas tran settled_hf1 avg i(visense_hf1) from={final-10u} to={final}
.meas tran lsup_1_seq_ivddh_settled_pa param='1e12*max(max(settled_vf0, settled_vf1), max(settled_hf0, settled_hf1))'

* With VDDH up and VDD still at 0 V, over the 10 us before VDD starts
.meas tran vdd_off_hf0 avg i(visense_hf0) from={second-10u} to={second}
.meas tran vdd_off_hf1 avg i(visense_hf1) from={second-10u} to={second}
.meas tran lsup_1_seq_ivddh_vdd_off_ua param='1e6*max(vdd_off_hf0, vdd_off_hf1)'
.end
