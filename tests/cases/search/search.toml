# ============================================================================
# search.toml
# Search space of the search tests, on sizes copies
# ============================================================================

[search]
block       = "biquad"        # names sizes/biquad.toml as the top
batch       = 8               # candidates a batch

[supply]
limit       = 0.70e-3         # A
fo_code     = 20
q_code      = 1
corner      = "tt"

[objective]
fo_code     = 10
q_code      = 1
corner      = "tt"

[[variable]]
name    = "r2"
kind    = "real"
low     = 2.0
high    = 8.0
step    = 0.01
targets = ["biquad:codes.r2"]

[[variable]]
name    = "feedforward_side"
kind    = "real"
unit    = "u"
low     = 15.0
high    = 28.0
step    = 0.1
targets = ["ccccta_in:damper.feedforward_width", "ccccta_in:damper.feedforward_length"]

[[variable]]
name    = "q4_factor"
kind    = "real"
low     = 0.75
high    = 0.90
step    = 0.001
targets = ["biquad:codes.q_factors[3]"]

[[variable]]
name    = "gain_instances"
kind    = "choice"
choices = [8, 12, 16]
targets = ["ccccta_in:npn.instances.follower", "ccccta_in:npn.instances.gain"]

[[variable]]
name    = "sink_diode"
kind    = "integer"
low     = 1
high    = 4
targets = ["ccccta_in:ratios.sink_diode"]

[[constraint]]
name   = "q_1"
figure = "q_q1"
min    = 0.8
max    = 1.2

[[constraint]]
name   = "supply"
figure = "idd"
max    = 0.7e-3
