# Test case: a corner with no process
kind = "cells"

[[corner]]
name = "tc_typical"
vdd = 1.2
temp = -13
params = {vddh = 3.3}
