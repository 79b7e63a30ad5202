kind = "models"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "edge_low"
figure = "vco.fmin_ghz"
max = 6.27
unit = "GHz"
about = "Lowest frequency reached"

[[spec]]
name = "margin"
figure = "model.pm_deg"
min = 55
unit = "deg"
about = "Phase margin"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
corners = ["typ"]
reason = "jitter is set at typical"
about = "Integrated jitter"

[[spec]]
name = "spread"
figure = "pump.abs_phase_error_ps"
max = 50
unit = "ps"
samples = 3
stretch = true
about = "Static phase error under mismatch"

[[spec]]
name = "flag"
figure = "lostref.flag_ns"
max = 160
unit = "ns"
about = "Lost reference flagged"
