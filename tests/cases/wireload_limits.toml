# Limits for the wireload table tests, written for them: two corners, a min row, a max row
# judged at one corner, a row with both bounds and a row with a limit of zero.
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "window"
figure = "ring.window_v"
min = 0.1
max = 0.5
unit = "V"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
