include = "signoff/limits.toml"

[[spec]]
name = "extra_row"
figure = "vref.margin_min_v"
min = 0.05
unit = "V"
about = "a row of the project's own"
