[[spec]]
name = "inl"
figure = "segments.inl_lsb"
max = 0.8
unit = "LSB"
about = "segment INL"
samples = 3

[[spec]]
name = "inl_stretch"
figure = "segments.inl_lsb"
max = 0.5
unit = "LSB"
about = "segment INL, stretch goal"
samples = 3
stretch = true

[[spec]]
name = "stability"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "logic testbench failures"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "setup slack"

[[spec]]
name = "hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "hold slack"

[[spec]]
name = "route"
figure = "flow.violations"
max = 0
about = "routing violations"
