# A configuration that names no cell at all
[library]
netlist = "build/netlists/{corner}/{cell}.sp"
