include = "tests/cases/results/limits.toml"

[[spec]]
name = "code_path"
figure = "code_path.code_error_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "reset_hold"
figure = "clamp_release.reset_hold_us"
min = 1.0
max = 5.0
unit = "us"
