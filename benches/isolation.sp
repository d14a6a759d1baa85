* hs_isolo_1 and hs_isohi_1 with ISO asserted and A swept from VSS to VDD

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
viso iso 0 {vdd}

* A as a share of VDD, so that the sweep ends on VDD at every corner
vshare share 0 0
ea a 0 share 0 {vdd}

* Each cell draws VDD through its own ammeter
xisolo a iso y_isolo vdd_isolo 0 vddh hs_isolo_1
xisohi a iso y_isohi vdd_isohi 0 vddh hs_isohi_1
visense_isolo vdd vdd_isolo 0
visense_isohi vdd vdd_isohi 0

.dc vshare 0 1 0.005

* Y against its clamped level, worst over the sweep
.meas dc isolo_y_max max v(y_isolo)
.meas dc isolo_y_min min v(y_isolo)
.meas dc isolo_1_iso_y_error_mv param='1e3*max(abs(isolo_y_max), abs(isolo_y_min))'
.meas dc isohi_y_max max v(y_isohi)
.meas dc isohi_y_min min v(y_isohi)
.meas dc isohi_1_iso_y_error_mv param='1e3*max(abs(vdd-isohi_y_max), abs(vdd-isohi_y_min))'

* VDD current, largest magnitude over the sweep
.meas dc isolo_ivdd_max max i(visense_isolo)
.meas dc isolo_ivdd_min min i(visense_isolo)
.meas dc isolo_1_iso_ivdd_peak_na param='1e9*max(abs(isolo_ivdd_max), abs(isolo_ivdd_min))'
.meas dc isohi_ivdd_max max i(visense_isohi)
.meas dc isohi_ivdd_min min i(visense_isohi)
.meas dc isohi_1_iso_ivdd_peak_na param='1e9*max(abs(isohi_ivdd_max), abs(isohi_ivdd_min))'
.end
