# An include that names no file
include = "tests/cases/bad/nokit.limits.toml"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
