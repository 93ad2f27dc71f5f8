* jostle path deck: {title}
{models}
{subcircuits}
.option seed=1
.temp {temp}
vpower vpwr 0 {vdd}
vground vgnd 0 0
{inputs}
{instances}
{loads}
{nodesets}
* An aborted transient would make batch mode exit 1 although its measures are
* kept, so the deck quits with 0 and jostle reads each measure that it needs.
.control
tran {step} {stop}
{measures}
quit 0
.endc
.end
