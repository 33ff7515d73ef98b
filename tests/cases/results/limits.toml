# Own test input for tools/results.py: two rows in the limits file's form.
[[spec]]
name = "power_fast"
figure = "func_fast.p_uw"
max = 650
unit = "uW"
about = "Power fast"

[[spec]]
name = "vbp_range_fast"
figure = "bulk_fast.drop_mv"
min = 0
max = 250
unit = "mV"
about = "VDD minus V_BP, fast"

[[spec]]
name = "offset_tt"
figure = "mc.off_mv"
max = 2.0
unit = "mV"
samples = 20
statistic = "sigma"
about = "Residual offset sigma"
