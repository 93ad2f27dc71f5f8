* jostle three-state enable deck: {cell} {related} to {pin}
{models}
{netlist}
.param ramp_per_slew={ramp_per_slew}
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 trelease=8e-11 hold=0
.param ramp={slew*ramp_per_slew}
.param supply={vdd}
.param jon={on} joff={off}
{levels}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* The enable pin leaves its off level at tfirst. Quarter points of the ramp
* are breakpoints, so the step is fine while it moves.
vin {related} 0 pwl(0 {joff} {tfirst} {joff} {tfirst+0.25*ramp} {joff+0.25*(jon-joff)} {tfirst+0.5*ramp} {joff+0.5*(jon-joff)} {tfirst+0.75*ramp} {joff+0.75*(jon-joff)} {tfirst+ramp} {jon})
{sides}
{data}
* The output sits at the rail it leaves, through a switch that opens at
* trelease while the driver is still off, so the edge starts there.
vhold jhold 0 {hold}
vrelease jrelease 0 pwl(0 1 {trelease} 1 {trelease+1e-12} 0)
shold {pin} jhold jrelease 0 jswitch
.model jswitch sw vt=0.5 vh=0 ron=1 roff=1e12
xdut {ports} {cell} {shifts}
cload {pin} 0 {cload}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
{points}
quit 0
.endc
.end
