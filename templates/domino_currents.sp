* jostle domino currents: one input path and the keeper of {cell}
{models}
.option seed=1
.temp {temp}
* input path: the pull-down over the foot, both gates and the dynamic node at VDD
vpath dynamic 0 {vdd}
vgate gate 0 {vdd}
{path}
* keeper in saturation, |Vgs| = |Vds| = VDD
vkeeper keeper_source 0 {vdd}
{keeper}
.control
op
let jc_path = -i(vpath)
let jc_keeper = -i(vkeeper)
print jc_path
print jc_keeper
quit 0
.endc
.end
