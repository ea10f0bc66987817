include = "tests/cases/results_limits.toml"

[[spec]]
name = "gap"
figure = "phase_noise.band_gap_db"
max = 3
unit = "dB"
stretch = true
