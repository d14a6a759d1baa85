# Test case: a corner with its temp given twice
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = -13
temp = 25
params = {vddh = 3.3}
