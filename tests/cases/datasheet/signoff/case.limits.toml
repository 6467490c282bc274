kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "band_low"
figure = "vco.f_low_ghz"
max = 3.0496
unit = "GHz"
about = "lowest frequency reached"

[[spec]]
name = "band_high"
figure = "vco.f_high_ghz"
min = 3.20
unit = "GHz"
about = "highest frequency reached"

[[spec]]
name = "band_overlap"
figure = "vco.overlap_min_frac"
min = 0.25
about = "least overlap of adjacent bands"

[[spec]]
name = "quad_err"
figure = "qbuf.quad_err_deg"
max = 5.0
unit = "deg"
samples = 2
about = "untrimmed I-Q phase error"

[[spec]]
name = "flow_drc"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "run once"
about = "detailed-route violations"
