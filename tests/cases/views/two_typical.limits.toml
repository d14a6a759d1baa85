# Test case: two corners of process tt, so the typical corner is not defined
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_3p30V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "typ_1p20V_3p30V_85C"
process = "tt"
vdd = 1.2
temp = 85
