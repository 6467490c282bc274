kind = "analog"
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
name = "core_coverage"
figure = "core.coverage_margin_mhz"
min = 0
unit = "MHz"
about = "margin by which the bands cover 3049.6 to 3200 MHz inside the lock window"
