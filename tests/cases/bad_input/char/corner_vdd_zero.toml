# Test case: a corner at vdd = 0
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 0
temp = -13
params = {vddh = 3.3}
