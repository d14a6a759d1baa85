# Test case: a corner of process xx, which the kit has no models for
kind = "cells"

[[corner]]
name = "tc_typical"
process = "xx"
vdd = 1.2
temp = -13
params = {vddh = 3.3}
