# Written for the datasheet tests: an added corner that the recorded run has no figure for
[[corner]]
name = "ss_1p08V_3p60V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.6}
