# limits of the results table's tests
[[spec]]
name = "startup_low"
figure = "startup.low_t90_ns"
max = 150
unit = "ns"
about = "start-up"

[[spec]]
name = "fmax"
figure = "prescaler.fmax_ghz"
min = 2.7
unit = "GHz"
about = "prescaler"
