# ==============================================================================
# regulate: the regulate bench's rows, as in signoff/codalift.toml
# ==============================================================================
include = "tests/cases/rows_by_load/regulate.limits.toml"

[[spec]]
name = "stray_flips_regulate"
figure = "regulate.stray_flips"
max = 0
at = { iload = ["10u", "100u"] }

[[spec]]
name = "stray_flips_noload"
figure = "regulate.stray_flips"
max = 0
at = { iload = "0" }
corners = ["tt"]

[[spec]]
name = "stray_flips_startup"
figure = "startup.stray_flips"
max = 0
