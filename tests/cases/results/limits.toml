kind = "models"

[[spec]]
name = "pulse"
figure = "pulse.pulse_error_pct"
max = 5.0
unit = "%"

[[spec]]
name = "phase_margin"
figure = "stability.phase_margin_deg"
min = 60.0
unit = "deg"

[[spec]]
name = "fs_sigma"
figure = "dnl.fs_ua"
max = 0.01
statistic = "sigma/mean"

[[spec]]
name = "pd_current"
figure = "power_down.current_na"
max = 50.0
unit = "nA"
stretch = true
