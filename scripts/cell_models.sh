# Verilog models of a mapped netlist's cells

# Fill the array files with the model of every cell type that Yosys wrote as
# an instance; the caller's fail reports a netlist without instances or a
# cell without a model
cell_models() {
    local mapped=$1 models=$2 cell cells
    cells=$(awk '/^  [A-Za-z_][A-Za-z0-9_$]* [^;]* \($/ {print $1}' "$mapped" | sort -u)
    [ -n "$cells" ] || fail "the mapped netlist holds no cell instance"
    files=()
    for cell in $cells; do
        [ -f "$models/$cell.v" ] || fail "no Verilog model $models/$cell.v for cell $cell"
        files+=("$models/$cell.v")
    done
}
