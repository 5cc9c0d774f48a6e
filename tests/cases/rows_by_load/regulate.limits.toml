# ==============================================================================
# regulate.limits: the included file's regulate rows
# ==============================================================================
[[spec]]
name = "function_tt"
figure = "regulate.rail_mean"
min = 2.70
max = 2.90
at = { iload = "100u" }
corners = ["tt"]

[[spec]]
name = "function"
figure = "regulate.rail_mean"
min = 2.70
max = 2.90
at = { iload = "100u" }

[[spec]]
name = "settled_min"
figure = "regulate.rail_min"
min = 2.70
at = { iload = ["10u", "100u"] }

[[spec]]
name = "settled_max"
figure = "regulate.rail_max"
max = 2.90
at = { iload = ["10u", "100u"] }

[[spec]]
name = "ripple"
figure = "regulate.ripple_pp"
max = 80
at = { iload = ["10u", "100u"] }

[[spec]]
name = "ripple_light_stretch"
figure = "regulate.ripple_pp"
max = 40
at = { iload = "10u" }
stretch = true

[[spec]]
name = "noload_current"
figure = "regulate.idd_avg"
max = 170
at = { iload = "0" }
corners = ["tt"]

[[spec]]
name = "efficiency"
figure = "regulate.efficiency_pct"
min = 45
at = { iload = "100u" }
corners = ["tt"]

[[spec]]
name = "efficiency_stretch"
figure = "regulate.efficiency_pct"
min = 55
at = { iload = "100u" }
corners = ["tt"]
stretch = true
