include = "tests/cases/datasheet.toml"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 0.9
unit = "mW"
about = "active power over a full ramp"
corners = ["tt"]
