# Test case: one corner with every key, at -13 C so that the Liberty shows where its temperature came from
kind = "cells"

[[corner]]
name = "tc_typical"
process = "tt"
vdd = 1.2
temp = -13
params = {vddh = 3.3}
