* hs_lsdn_2 with A at the fast VDDH while VDD sits at the slow supply, and its switching threshold

* Overdriven input. VDD and A are written out because they come from two different corners.
vvdd_over vdd_over 0 1.08
vvddh_over vddh_over 0 3.6
va_over a_over 0 3.6
xover a_over y_over vdd_over_cell 0 vddh_over hs_lsdn_2
visense vdd_over vdd_over_cell 0

* Threshold at the corner's own supplies, A as a share of VDDH
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vshare share 0 0
ea a 0 share 0 {vddh}
xthreshold a y vdd 0 vddh hs_lsdn_2

* VDD up and VDDH off, with A left floating by its switched-off driver: the input stage conducts
* while A passes through its threshold
vvddh_off vddh_off 0 0
xfloat a y_float vdd_float 0 vddh_off hs_lsdn_2
visense_float vdd vdd_float 0

* The output stage's crowbar current is a spike a few millivolts wide in A, because ab passes the
* output inverter's threshold that fast. Steps of 0.33 mV at VDDH = 3.3 V read its peak within
* 0.2 % of a run with half the step, where steps of 3.3 mV read it 19 % low.
.dc vshare 0 1 0.0001

* The overdriven cell does not depend on the sweep, so its first point is read. The current
* counts in either direction, because A above VDD can also push current back into VDD.
.meas dc ivdd_over find i(visense) at=0
.meas dc y_over find v(y_over) at=0
.meas dc lsdn_2_input_ivdd_na param='1e9*abs(ivdd_over)'
.meas dc lsdn_2_input_y_error_pct param='100*abs(1.08-y_over)/1.08'

* Y rising through VDD/2
.meas dc lsdn_2_threshold_v find v(a) when v(y)={vdd/2} rise=1

* Peak VDD current of the floating copy over the sweep
.meas dc float_max max i(visense_float)
.meas dc float_min min i(visense_float)
.meas dc lsdn_2_float_ivdd_peak_ua param='1e6*max(abs(float_max), abs(float_min))'
.end
