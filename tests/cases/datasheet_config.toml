include = "tests/cases/datasheet_limits.toml"

[[corner]]
name = "tt_res_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_res_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "trim_range_low"
figure = "trim.trim_ratio_low"
max = 0.80
about = "code 0 over code 16"

[[spec]]
name = "trim_range_high"
figure = "trim.trim_ratio_high"
min = 1.20
about = "code 31 over code 16"

[[spec]]
name = "trimmed_low"
figure = "trimmed.i_out_min_na"
min = 96
unit = "nA"
about = "lowest output of each trimmed sample"
samples = 3
