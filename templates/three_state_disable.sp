* jostle three-state disable deck: {cell} {related} to {pin}
{models}
{netlist}
.param ramp_per_slew={ramp_per_slew}
.param slew=1e-11 shift=0 tfirst=1e-10 held=0
.param ramp={slew*ramp_per_slew}
.param supply={vdd}
.param jon={on} joff={off}
{levels}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* The enable pin reaches its off level at tfirst plus the ramp.
vin {related} 0 pwl(0 {jon} {tfirst} {jon} {tfirst+0.25*ramp} {jon+0.25*(joff-jon)} {tfirst+0.5*ramp} {jon+0.5*(joff-jon)} {tfirst+0.75*ramp} {jon+0.75*(joff-jon)} {tfirst+ramp} {joff})
{sides}
{data}
* The output is held short of the rail it is driven to, so the driver
* current stays finite and its fall marks the end of the disable time.
vheld {pin} 0 {held}
xdut {ports} {cell} {shifts}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
