* {title}
.lib {model_file} {section}
.include {netlist}
.temp {temp}
.option noinit klu method=gear reltol=1e-3

* SUPPLIES
{supplies}

* STATIC PINS
{static_pins}

* LATCHES AS THE POWER-UP LEFT THEM
{nodeset}

* SWEPT PAD
vpad {pad_node} 0 0

xdut {ports} {cell}

.control
save {saved}
dc vpad {start} {stop} {step}
let ipad = -i(vpad)
{measures}
quit
.endc
.end
