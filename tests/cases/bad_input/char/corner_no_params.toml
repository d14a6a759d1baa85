# Test case: a corner with no params
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = -13
