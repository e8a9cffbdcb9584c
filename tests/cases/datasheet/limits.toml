# Test case of kaumix.datasheet.spec_rows: the included (locked-like) part, read first.
[[spec]]
name = "gain"
figure = "convert.gain_db"
min = 3
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "current"
figure = "trim.icore_error_pct"
min = -5
max = 5
unit = "%"
about = "Trimmed current error"

[[spec]]
name = "agreement"
figure = "model.op1db_error_db"
min = -1
max = 1
unit = "dB"
about = "Model against transistors"
