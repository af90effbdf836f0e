# Benches for the wireload table tests, written for them
[[bench]]
name = "ring"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "an RTL simulation"
