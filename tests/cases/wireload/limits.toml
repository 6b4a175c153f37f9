# two ring rows and a loop row, in the form of the limits files
[[corner]]
name = "tt"

[[spec]]
name = "band_low"
figure = "ring.f_low_ghz"
max = 5.6
unit = "GHz"

[[spec]]
name = "band_high"
figure = "ring.f_high_ghz"
min = 7.2
unit = "GHz"

[[spec]]
name = "dac_span"
figure = "ring.dac_span_steps"
min = 1.2
unit = "step"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
