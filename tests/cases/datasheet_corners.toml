[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
post = "python3 -m meas.linearity waveform ramp.txt --first-edge-after 190n; python3 -m meas.logic_power --log run.log"

[[spec]]
name = "ramp_inl"
figure = "ramp.inl_lsb"
max = 0.8
unit = "LSB"
corners = ["tt"]

[[spec]]
name = "ramp_dnl"
figure = "ramp.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 0.9
unit = "mW"
corners = ["tt"]

[[spec]]
name = "iref_level"
figure = "wake_gap.iref_v"
max = 1.0
unit = "V"
