# A small configuration for the datasheet tests: the rows of its own beside the included limits.
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "amp"
command = "true"

[[spec]]
name = "settle"
figure = "amp.settle_ns"
max = 2
unit = "ns"
about = "Settling time"
