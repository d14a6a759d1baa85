# Test case: a corner whose params hold no vddh
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = -13
params = {vdd2 = 3.3}
