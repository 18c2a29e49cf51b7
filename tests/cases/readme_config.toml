include = "tests/cases/readme_limits.toml"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "open-loop gain at 1 kHz"

[[spec]]
name = "settle"
figure = "amp.settle_ns"
stretch = true
unit = "ns"
about = "settling to 0.1% after a 1 V step"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 10
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "mismatch is judged at the typical corner"
stretch = true
unit = "mV"
about = "input offset over 30 mismatch samples"

[[spec]]
name = "drift"
figure = "amp.drift_mv"
max = 5
samples = 3
unit = "mV"
about = "output drift over mismatch samples"
