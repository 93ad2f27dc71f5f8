# A cell given as an inline table, which the reader does not take
[library]
cells = ["sky130_fd_sc_hd__inv_1"]
netlist = { path = "build/netlists/{corner}/{cell}.sp" }
