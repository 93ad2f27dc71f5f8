# The project's configuration with one more cell, which no library holds
include = "signoff/jostle.limits.toml"
name = "jostle"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"

[[cell]]
name = "sky130_fd_sc_hd__nor2_1"
