* {title}
.lib {model_file} {section}
.include {netlist}
.temp {temp}
.option noinit klu method=gear reltol=1e-3

* SUPPLIES
{supplies}

* STATIC PINS
{static_pins}

* POWER-UP
{power_up}

* PINS WITHOUT A LEVEL, HELD LOW
{held_low}

* EACH MEASURED PIN TO THE OTHER RAIL AND BACK, IN TURN
{ramps}

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop}
{measures}
quit
.endc
.end
