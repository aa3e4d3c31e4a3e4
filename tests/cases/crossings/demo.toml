# A made-up project configuration for the crossings table's tests.
include = "tests/cases/crossings/demo.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[spec]]
name = "gain_ceiling"
figure = "amp.gain_db"
max = 80
unit = "dB"
at = {load = 0.05}
