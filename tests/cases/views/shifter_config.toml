# Power-sequencing rows for the datasheet tests; the names, limits and words are made up for them
[[spec]]
name = "lsup_1_y_vddh_first_v"
figure = "power_sequencing.lsup_1_y_vddh_first_v"
max = 0.33
unit = "V"
about = "hs_lsup_1's Y with A low once VDD is up, VDDH ramped first"

[[spec]]
name = "lsup_1_iddh_peak_ua"
figure = "power_sequencing.lsup_1_iddh_peak_ua"
min = 0
max = 40
unit = "uA"
about = "peak VDDH current of hs_lsup_1 while VDD ramps"

[[spec]]
name = "lsup_1_flip_time_ns"
figure = "contention.lsup_1_flip_time_ns"
stretch = true
unit = "ns"
about = "a row of another bench, which the power-sequencing table leaves out"
