include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "inl_split_supply"
figure = "segments.inl_lsb"
max = 0.8
unit = "LSB"
about = "segment INL with the supplies apart"
corners = ["ff_hot"]
