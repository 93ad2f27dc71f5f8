* jostle idle three-state load deck: {cell} pin {pin}, enable {related}
{models}
{netlist}
.param ramp={ramp}
.param shift={shift} jup=1 tfirst=1e-10
.param supply={vdd}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* The data inputs of every driver ramp from their levels for a low output to
* those for a high one when jup is 1, and back when it is 0. Quarter points
* of the ramp are breakpoints, so the step is fine while they move.
{drive}
venable jon 0 {on}
vdisable joff 0 {off}
{idle}
* One driver loads its net with the idle pin, the others with plain capacitors.
xdrive {driver_ports} {cell} {shifts}
xidle {idle_ports} {cell} {shifts}
cexternal jnet 0 {external}
{references}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
