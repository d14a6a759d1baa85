* A stress corner header that lost its model lines, so every device is unknown to ngspice
.temp -40
.param vdd=1.08
.param vddh=3.6
