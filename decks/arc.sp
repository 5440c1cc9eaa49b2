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

* STIMULUS AND LOAD
vstim {input_node} 0 pwl(0 {input_start} 1e-9 {input_start})
cload {output_node} 0 1e-12

xdut {ports} {cell}

.control
{points}
quit
.endc
.end
