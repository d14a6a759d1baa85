* An ideal hs_lsup_1 for the power-sequencing deck's own tests. Once VDD is up, Y is the given
* share of VDDH for each level of A and VDDH feeds a leak that depends on A. While VDDH is up and
* VDD is not, VDDH also feeds off_current.
.subckt hs_lsup_1 A Y VDD VSS VDDH
bup up VSS v=u(v(VDD,VSS)-0.5)
bhigh high VSS v=u(v(A,VSS)-0.5*v(VDD,VSS))*v(up,VSS)
by Y VSS v=v(VDDH,VSS)*(v(high,VSS)*{y_high_share}+(1-v(high,VSS))*{y_low_share})
bleak VDDH VSS i=v(VDDH,VSS)*(v(high,VSS)/{leak_high}+(1-v(high,VSS))/{leak_low})
boff VDDH VSS i=u(v(VDDH,VSS)-1)*(1-v(up,VSS))*{off_current}
.ends hs_lsup_1
