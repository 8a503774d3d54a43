# the yield record names the netlists of this configuration and of the one it includes
include = ["tests/cases/yield_cells.toml"]

[[bench]]
name = "spread"
deck = "tb/spread.sp"
