* A corner header that lost its model lines, so every device is unknown to ngspice
.temp 25
.param vdd=1.2
.param vddh=3.3
