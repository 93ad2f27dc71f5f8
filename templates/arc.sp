* jostle delay and slew deck: {cell} {related} to {pin}
{models}
{netlist}
.param ramp_per_slew={ramp_per_slew}
.param slew=1e-11 cload=1e-15 shift=0 tfirst=1e-10 tsecond=2e-9
.param ramp={slew*ramp_per_slew}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
vin {related} 0 pwl(0 0 {tfirst} 0 {tfirst+ramp} {vdd} {tsecond} {vdd} {tsecond+ramp} 0)
{sides}
xdut {ports} {cell} {shifts}
cload {pin} 0 {cload}
.control
{points}
.endc
.end
