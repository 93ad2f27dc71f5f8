* jostle delay and slew deck: {cell} {related} to {pin}
{models}
{netlist}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
vin {related} 0 pwl(0 0 1e-9 0)
{sides}
xdut {ports} {cell}
cload {pin} 0 1e-15
* Each point sets the input ramp, the load and every gate shift with alter,
* which needs no reset. The quarter points of each ramp are breakpoints, so
* the step is fine while the input moves. An aborted transient would make
* batch mode exit 1 although its measures are kept, so the deck quits with 0
* and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
