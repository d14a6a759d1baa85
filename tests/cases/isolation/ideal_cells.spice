* Ideal hs_isolo_1 and hs_isohi_1 for the isolation deck's own tests. While ISO is asserted, Y
* sits off its clamped level (0, or VDD) by an offset that runs linearly from its value at A = VSS
* to its value at A = VDD, and VDD feeds a current that does the same, plus a peak of i_middle at
* A = VDD/2. With clamp = 0 the cell passes A whatever ISO does.
.subckt hs_isolo_1 A ISO Y VDD VSS VDDH
bshare share VSS v=v(A,VSS)/v(VDD,VSS)
bheld held VSS v={isolo_clamp}*u(v(ISO,VSS)-0.5*v(VDD,VSS))
by Y VSS v=(1-v(held,VSS))*v(A,VSS)+v(held,VSS)*({isolo_y_at_vss}+({isolo_y_at_vdd}-{isolo_y_at_vss})*v(share,VSS))
bvdd VDD VSS i={isolo_i_at_vss}+({isolo_i_at_vdd}-{isolo_i_at_vss})*v(share,VSS)+{isolo_i_middle}*u(0.25-abs(v(share,VSS)-0.5))*(1-4*abs(v(share,VSS)-0.5))
.ends hs_isolo_1

.subckt hs_isohi_1 A ISO Y VDD VSS VDDH
bshare share VSS v=v(A,VSS)/v(VDD,VSS)
bheld held VSS v={isohi_clamp}*u(v(ISO,VSS)-0.5*v(VDD,VSS))
by Y VSS v=(1-v(held,VSS))*v(A,VSS)+v(held,VSS)*(v(VDD,VSS)-{isohi_y_at_vss}-({isohi_y_at_vdd}-{isohi_y_at_vss})*v(share,VSS))
bvdd VDD VSS i={isohi_i_at_vss}+({isohi_i_at_vdd}-{isohi_i_at_vss})*v(share,VSS)+{isohi_i_middle}*u(0.25-abs(v(share,VSS)-0.5))*(1-4*abs(v(share,VSS)-0.5))
.ends hs_isohi_1
