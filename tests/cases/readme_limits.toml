[[spec]]
name = "current"
figure = "amp.idd_ua"
max = 250
unit = "uA"
about = "supply current | quiescent"

[[spec]]
name = "phase"
figure = "amp.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin with 1 pF load"

[[spec]]
name = "capture"
figure = "amp.capture_correct"
min = 4
unit = "count"
stretch = true
about = "bits captured by the output flip-flop, schematic"
