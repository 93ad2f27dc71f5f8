# A cell list whose array is never closed
[library]
cells = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
