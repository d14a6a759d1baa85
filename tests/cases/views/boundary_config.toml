# Test input: isolation and lsdn_input rows for the datasheet tests; the names follow the project's configuration, the limits and words are made up
[[spec]]
name = "isolo_1_iso_y_error_mv"
figure = "isolation.isolo_1_iso_y_error_mv"
max = 100
unit = "mV"
about = "hs_isolo_1's Y against 0 V with ISO asserted"

[[spec]]
name = "isolo_1_iso_ivdd_peak_na"
figure = "isolation.isolo_1_iso_ivdd_peak_na"
max = 100
unit = "nA"
about = "peak VDD current of hs_isolo_1 with ISO asserted"

# Measured at two corners only
[[spec]]
name = "isolo_1_iso_settle_ns"
figure = "isolation.isolo_1_iso_settle_ns"
corners = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_m40C"]
stretch = true
unit = "ns"
about = "time for hs_isolo_1's Y to settle once ISO rises"

[[spec]]
name = "isohi_1_iso_y_error_mv"
figure = "isolation.isohi_1_iso_y_error_mv"
max = 100
unit = "mV"
about = "hs_isohi_1's Y against VDD with ISO asserted"

[[spec]]
name = "isohi_1_iso_ivdd_peak_na"
figure = "isolation.isohi_1_iso_ivdd_peak_na"
max = 100
unit = "nA"
about = "peak VDD current of hs_isohi_1 with ISO asserted"

# A row of another bench with hs_isolo_1's prefix, which the isolation table leaves out
[[spec]]
name = "isolo_1_fo4_rise_ps"
figure = "fo4.isolo_1_rise_ps"
stretch = true
unit = "ps"
about = "hs_isolo_1's rise delay at a fanout of four"

[[spec]]
name = "lsdn_2_input_ivdd_na"
figure = "lsdn_input.lsdn_2_input_ivdd_na"
max = 10
unit = "nA"
about = "VDD current of hs_lsdn_2 with A above VDD"

[[spec]]
name = "lsdn_2_input_y_error_pct"
figure = "lsdn_input.lsdn_2_input_y_error_pct"
max = 10
unit = "% of VDD"
about = "hs_lsdn_2's Y against VDD with A above VDD"

[[spec]]
name = "lsdn_2_threshold_v"
figure = "lsdn_input.lsdn_2_threshold_v"
stretch = true
unit = "V"
about = "V(A) where hs_lsdn_2's Y rises through VDD/2"
