* jostle stress deck: {cell} pMOS gate levels
{models}
{netlist}
.param shift=0
{levels}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
{inputs}
xdut {ports} {cell} {shifts}
.control
{vectors}
quit 0
.endc
.end
