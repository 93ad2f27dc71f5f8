* jostle pin capacitance deck: {cell} pin {related}
{models}
{netlist}
.param ramp={ramp}
.param shift=0 cload={cload} tfirst=1e-10 tsecond={tsecond}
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
