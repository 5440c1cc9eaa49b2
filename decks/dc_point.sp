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

* PAD AT ONE VOLTAGE
vpad {pad_node} 0 {pad_bias}

xdut {ports} {cell}

.control
op
let ipad = -i(vpad)
print ipad
quit
.endc
.end
