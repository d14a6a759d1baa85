# Test case: two corners of one name
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = -13
params = {vddh = 3.3}

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = 125
params = {vddh = 3.3}
