include = "tests/cases/results/limits.toml"

[[spec]]
name = "code_path"
figure = "code_path.code_error_lsb"
max = 0.5
unit = "LSB"
