# Two made-up crossings for the crossings table's tests.
include = "tests/cases/crossings/demo.toml"

[[corner]]
name = "c1"
process = "ss"
vdd = 5.5
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "c2"
process = "ff"
vdd = 4.4
temp = 125
res = "low"
cap = "low"
