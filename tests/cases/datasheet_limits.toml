kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

[[spec]]
name = "i_out_low"
figure = "dc.i_out_min_na"
min = 96
unit = "nA"
about = "lowest output"

[[spec]]
name = "i_out_high"
figure = "dc.i_out_max_na"
max = 104
unit = "nA"
about = "highest output"

[[spec]]
name = "supply_sensitivity"
figure = "dc.s_max"
max = 0.1
about = "largest S"

[[spec]]
name = "startup_time"
figure = "startup.t90_us"
max = 50
unit = "us"
about = "90% time on the ramp"
at = {vdd = [1.2, 1.8]}

[[spec]]
name = "supply_current"
figure = "dc.i_vdd_ua"
max = 0.8
unit = "uA"
about = "supply current"

[[spec]]
name = "mismatch_snk0"
figure = "mc.i_snk0_na"
max = 0.03
about = "sigma over mean of isnk0"
samples = 5
statistic = "sigma/mean"

[[spec]]
name = "area"
figure = "wmf_ref.area_um2"
max = 20000
unit = "um2"
about = "layout area"

[[spec]]
name = "tempco"
figure = "tempco.ppm_per_c"
max = 100
unit = "ppm/C"
about = "box tempco"
stretch = true
