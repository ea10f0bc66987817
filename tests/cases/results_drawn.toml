# a drawn core, a bench of the analog top around it and a bench of a buffer alone
[[cell]]
name = "vinmode_core"
layout = "build/gds/vinmode_core.gds"

[[bench]]
name = "top"
deck = "tests/cases/results_top.sp"

[[bench]]
name = "buffer"
deck = "tests/cases/results_buffer.sp"

[[spec]]
name = "top_row"
figure = "top.f_ghz"
min = 1.9

[[spec]]
name = "buffer_row"
figure = "buffer.pm_deg"
min = 45
