include = "signoff/case.limits.toml"
name = "case"

[[spec]]
name = "win_high"
figure = "vco.f_high_win_ghz"
min = 3.2
unit = "GHz"
about = "highest frequency inside the lock window"

[[spec]]
name = "win_low"
figure = "vco.f_low_win_ghz"
max = 3.0496
unit = "GHz"
about = "lowest frequency inside the lock window"

[[spec]]
name = "win_overlap"
figure = "vco.win_overlap_min_frac"
min = 0.15
about = "least overlap inside the lock window"
