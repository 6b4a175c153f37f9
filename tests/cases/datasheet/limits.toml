# Corners and rows of the datasheet tests, with unequal values at the corners in both orders.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = -40

# least figures
[[spec]]
name = "gain_met"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Gain, met with ss_hot on the limit"

[[spec]]
name = "gain_low_first"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Gain, low at tt"

[[spec]]
name = "gain_low_last"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "Gain, low at ff_cold"

# greatest figures
[[spec]]
name = "noise_met"
figure = "amp.noise_ps"
max = 1
unit = "ps"
about = "Noise, met"

[[spec]]
name = "noise_high_first"
figure = "amp.noise_ps"
max = 1
unit = "ps"
about = "Noise, high at tt"

[[spec]]
name = "noise_high_last"
figure = "amp.noise_ps"
max = 1
unit = "ps"
about = "Noise, high at ff_cold"

# a window, a stretch row and a row with no limit
[[spec]]
name = "duty"
figure = "amp.duty_pct"
min = 45
max = 55
unit = "%"
about = "Duty cycle"

[[spec]]
name = "noise_stretch"
figure = "amp.noise_ps"
max = 0.5
unit = "ps"
stretch = true
about = "Noise (stretch)"

[[spec]]
name = "area"
figure = "amp.area_um2"
unit = "um2"
stretch = true
corners = ["tt"]
reason = "area has no corner"
about = "Area"

# rows at one corner, from the model and the logic
[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 3
unit = "ps"
corners = ["tt"]
reason = "stated at typical"
about = "Random jitter, an estimate"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL against the model"
about = "Failed checks of the logic bench"

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times the logic itself"
about = "Setup slack of the routed logic"

# rows with no figure, or figures at some corners only
[[spec]]
name = "power"
figure = "loop.power_mw"
max = 11
unit = "mW"
corners = ["tt"]
reason = "stated at typical"
about = "Power"

[[spec]]
name = "phase"
figure = "loop.phase_ps"
max = 3
unit = "ps"
about = "Static phase, measured at two corners"
