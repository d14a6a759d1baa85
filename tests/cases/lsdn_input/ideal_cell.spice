* An ideal hs_lsdn_2 for the lsdn_input deck's own tests. Y is y_share of VDD once A has passed
* threshold, rising or, with sense = -1, falling, and VDD feeds a fixed current ivdd.
.subckt hs_lsdn_2 A Y VDD VSS VDDH
bhigh high VSS v=0.5*(1+tanh({sense}*(v(A,VSS)-{threshold})/0.01))
by Y VSS v=v(VDD,VSS)*{y_share}*v(high,VSS)
bvdd VDD VSS i={ivdd}
.ends hs_lsdn_2
