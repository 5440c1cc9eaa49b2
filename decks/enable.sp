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

* THE HOLDER: {holder_ohm} ohm from PAD to the rail opposite the coming enabled level, and a tie of
* 1 ohm beside it, closed while the driver is off and opened just before each enable
vhold hold 0 pwl(0 {hold_start} 1e-9 {hold_start})
rhold {output_node} hold {holder_ohm}
vtie tie 0 pwl(0 1 1e-9 1)
stie {output_node} hold tie 0 tie_switch
.model tie_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* START
{start}

xdut {ports} {cell}

.control
{points}
quit
.endc
.end
