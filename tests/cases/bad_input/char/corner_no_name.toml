# Test case: a corner with no name
kind = "cells"

[[corner]]
process = "tt"
vdd = 1.2
temp = -13
params = {vddh = 3.3}
