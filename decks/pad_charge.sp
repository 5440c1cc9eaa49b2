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

* PAD HELD, THEN RAMPED SLOWLY
vpad {pad_node} 0 pwl({ramp})

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop}
let ipad = -i(vpad)
{measures}
quit
.endc
.end
