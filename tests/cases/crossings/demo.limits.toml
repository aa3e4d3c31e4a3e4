# A made-up locked limits file for the crossings table's tests.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
at = {load = [0.001, 0.05]}

[[spec]]
name = "delay"
figure = "amp.delay_ns"
max = 3
unit = "ns"
stretch = true

[[spec]]
name = "power"
figure = "pwr.p_uw"
max = 10
unit = "uW"
corners = ["tt"]
reason = "a bench not built yet"

[[spec]]
name = "gain_mismatch"
figure = "amp.gain_db"
min = 50
unit = "dB"
samples = 30
