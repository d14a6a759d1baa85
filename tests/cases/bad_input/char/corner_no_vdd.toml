# Test case: a corner with no vdd
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
temp = -13
params = {vddh = 3.3}
