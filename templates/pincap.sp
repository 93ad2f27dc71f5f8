* jostle pin capacitance deck: {cell} pin {related}
{models}
{netlist}
.param ramp={ramp}
.param shift=0 cload={cload} tfirst=1e-10 tsecond={tsecond}
.param supply={vdd}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* quarter points of each ramp are breakpoints, so the step is fine while the input moves
vin {related} 0 pwl(0 0 {tfirst} 0 {tfirst+0.25*ramp} {0.25*supply} {tfirst+0.5*ramp} {0.5*supply} {tfirst+0.75*ramp} {0.75*supply} {tfirst+ramp} {vdd}
+ {tsecond} {vdd} {tsecond+0.25*ramp} {0.75*supply} {tsecond+0.5*ramp} {0.5*supply} {tsecond+0.75*ramp} {0.25*supply} {tsecond+ramp} 0)
{sides}
xdut {ports} {cell} {shifts}
{load}
{nodeset}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
