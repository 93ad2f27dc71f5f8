* jostle domino clock deck: {cell} {related} to {pin}
{models}
{netlist}
.param ramp_per_slew={ramp_per_slew}
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 tsecond=2e-9
.param ramp={slew*ramp_per_slew}
.param supply={vdd}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* The clock starts low, so each point starts precharged. It evaluates on the
* rise with the inputs already at their levels, and precharges on the fall.
vin {related} 0 pwl(0 0 {tfirst} 0 {tfirst+0.25*ramp} {0.25*supply} {tfirst+0.5*ramp} {0.5*supply} {tfirst+0.75*ramp} {0.75*supply} {tfirst+ramp} {vdd}
+ {tsecond} {vdd} {tsecond+0.25*ramp} {0.75*supply} {tsecond+0.5*ramp} {0.5*supply} {tsecond+0.75*ramp} {0.25*supply} {tsecond+ramp} 0)
{sides}
xdut {ports} {cell} {shifts}
cload {pin} 0 {cload}
.nodeset v(xdut.{node})={vdd}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
