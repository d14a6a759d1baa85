# Test case: the locked limits of the library with no temp line in the typical corner, which hasp-char
# characterised at 0 C
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_3p30V_25C"
process = "tt"
vdd = 1.2
params = {vddh = 3.3}

[[corner]]
name = "slow_1p08V_3p00V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.0}

[[corner]]
name = "slow_1p08V_3p00V_m40C"
process = "ss"
vdd = 1.08
temp = -40
params = {vddh = 3.0}

[[corner]]
name = "fast_1p32V_3p60V_m40C"
process = "ff"
vdd = 1.32
temp = -40
params = {vddh = 3.6}
