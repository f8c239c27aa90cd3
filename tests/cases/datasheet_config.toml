include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "error"
figure = "model.error_db"
min = -1
max = 1
unit = "dB"
about = "Model less transistors"

[[spec]]
name = "ripple"
figure = "tran.ripple_uv"
max = 2
unit = "uV"
stretch = true
corners = ["typical", "fast"]
reason = "the slow corner has no ripple to show"
about = "Ripple; at the output"
