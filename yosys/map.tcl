# Library mapping check

if {$argc != 4} {
    error "usage: yosys -c yosys/map.tcl -- LIBERTY DESIGN TOP MAPPED"
}
lassign $argv liberty design top mapped

# Read the library as black boxes
yosys read_liberty -lib $liberty
yosys select -set library_cells =A:blackbox
yosys select -assert-min 1 @library_cells

# Read the design
yosys read_verilog $design
yosys hierarchy -check -top $top

# Mark domino cells that the source places
yosys setattr -set jostle_placed 1 */t:domino_*

# Map onto the library
yosys synth -flatten -top $top
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys tee -q -o [file rootname $mapped].stat stat

# Every cell must come from the library
yosys select -assert-min 1 @library_cells %C
yosys select -assert-none */t:* @library_cells %C %d

# ABC must not place a domino cell of its own
yosys select -assert-none */t:domino_* */a:jostle_placed %d

yosys write_verilog -noattr $mapped
