kind = "models"

[[spec]]
name = "cal_typ"
figure = "calibrate.err_pct"
max = 3
unit = "%"
about = "Output error, typical"

[[spec]]
name = "tree_stability"
figure = "tree.pm_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "yield"
figure = "model.yield_pct"
min = 99
unit = "%"
stretch = true
about = "Model yield"
