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

* THE ENABLE, THE DATA INPUT AND THE LOAD
vstim {input_node} 0 pwl(0 {input_start} 1e-9 {input_start})
vdata {data_node} 0 pwl(0 {data_start} 1e-9 {data_start})
cload {output_node} 0 1e-12

* THE HOLDER: a source that holds PAD inside the driven rail by a tenth of the swing; its current is
* the driver's, and a release ends when it falls to the kit header's Z-state share of its driven value
{holder}

* START
{start}

xdut {ports} {cell}

.control
{points}
quit
.endc
.end
