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
