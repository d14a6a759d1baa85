# Written for the datasheet tests: a stress configuration that adds one corner to the locked five
[[corner]]
name = "ss_1p08V_3p60V_m40C"
process = "ss"
vdd = 1.08
temp = -40
params = {vddh = 3.6}
