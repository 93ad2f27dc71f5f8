* jostle domino output edges: {cell} IN0 with CLK, {load} F
{models}
{netlist}
.param ramp={ramp} tclock={tclock} tinput={tinput} tprecharge={tprecharge}
.param supply={vdd}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
* precharge from the start, evaluate on the CLK rise, then precharge again on its fall
vclock CLK 0 pwl(0 0 {tclock} 0 {tclock+0.25*ramp} {0.25*supply} {tclock+0.5*ramp} {0.5*supply} {tclock+0.75*ramp} {0.75*supply} {tclock+ramp} {vdd}
+ {tprecharge} {vdd} {tprecharge+0.25*ramp} {0.75*supply} {tprecharge+0.5*ramp} {0.5*supply} {tprecharge+0.75*ramp} {0.25*supply} {tprecharge+ramp} 0)
vin IN0 0 pwl(0 0 {tinput} 0 {tinput+0.25*ramp} {0.25*supply} {tinput+0.5*ramp} {0.5*supply} {tinput+0.75*ramp} {0.75*supply} {tinput+ramp} {vdd})
{sides}
xdut {ports} {cell} {shifts}
cload OUT 0 {load}
.nodeset v(xdut.dynamic)={vdd} v(OUT)=0
.control
tran {step} {stop}
meas tran jd_rise trig v(OUT) val={rise_low} rise=1 targ v(OUT) val={rise_high} rise=1
meas tran jd_fall trig v(OUT) val={fall_high} fall=1 targ v(OUT) val={fall_low} fall=1
meas tran jd_held find v(OUT) at={tinput}
meas tran jd_evaluated find v(OUT) at={tprecharge}
meas tran jd_precharged find v(OUT) at={end}
quit 0
.endc
.end
