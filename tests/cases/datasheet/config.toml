# Test case of kaumix.datasheet.spec_rows: the project's part, which includes limits.toml.
include = "tests/cases/datasheet/limits.toml"
name = "case"

[[spec]]
name = "vmax"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
about = "Largest Vce"

[[spec]]
name = "match"
figure = "compare.gain_delta_db"
min = -0.5
max = 0.5
unit = "dB"
stretch = true
about = "Gain match"
