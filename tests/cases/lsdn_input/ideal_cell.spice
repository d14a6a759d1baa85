* An ideal hs_lsdn_2 for the lsdn_input deck's own tests. Y is y_share of VDD once A has passed
* threshold, rising or, with sense = -1, falling, and VDD feeds a fixed current ivdd. With VDDH
* off, VDD also feeds a bump of float_peak centred on float_at in A, 50 mV wide.
.subckt hs_lsdn_2 A Y VDD VSS VDDH
bhigh high VSS v=0.5*(1+tanh({sense}*(v(A,VSS)-{threshold})/0.01))
by Y VSS v=v(VDD,VSS)*{y_share}*v(high,VSS)
bvdd VDD VSS i={ivdd}+{float_peak}*exp(-((v(A,VSS)-{float_at})/0.05)**2)*u(0.5-v(VDDH,VSS))
.ends hs_lsdn_2
