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

* PAD AT ITS DECK'S BIAS
vpad {pad_node} 0 {pad_bias}

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop}
{measures}
quit
.endc
.end
