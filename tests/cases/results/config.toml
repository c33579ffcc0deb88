# results test: the project's part, a range row over samples
include = "tests/cases/results/limits.toml"

[[bench]]
name = "offset"
deck = "benches/output_offset.sp"

[[spec]]
name = "output_offset"
figure = "offset.offset_mv"
min = -10
max = 10
samples = 3
corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
