* Shifter study: delays and output slews of one shifter core with a capacitor on Y
.options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16

* The runner sets slew (20/80 of A, so the straight ramp lasts slew/0.6) and load. Each edge has
* a window of 200 ns in which Y must switch, and its last 50 ns show whether Y has settled.
.param ramp={slew/0.6} window=200n first=5n second={first+window} stop={second+window}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
xdut a y vdd 0 vddh hs_lsup_1
cload y 0 {load}

* The run goes 1 ns past the last reading, because a find at the very end of a run falls out of it
.tran 10p {stop+1n} 0 50p

* A at half VDD to Y at half VDDH
.meas tran rise_delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vddh/2} rise=1
.meas tran fall_delay trig v(a) val={vdd/2} fall=1 targ v(y) val={vddh/2} fall=1

* Y from 20 to 80 % of VDDH
.meas tran rise_slew trig v(y) val={0.2*vddh} rise=1 targ v(y) val={0.8*vddh} rise=1
.meas tran fall_slew trig v(y) val={0.8*vddh} fall=1 targ v(y) val={0.2*vddh} fall=1

.meas tran rise_delay_ns param='1e9*rise_delay'
.meas tran fall_delay_ns param='1e9*fall_delay'
.meas tran rise_slew_ns param='1e9*rise_slew'
.meas tran fall_slew_ns param='1e9*fall_slew'

* Y before the first edge, 50 ns before the end of each window and at its end
.meas tran y_before_rise find v(y) at={first}
.meas tran y_rise_late find v(y) at={second-50n}
.meas tran y_rise_end find v(y) at={second}
.meas tran y_fall_late find v(y) at={stop-50n}
.meas tran y_fall_end find v(y) at={stop}
.end
