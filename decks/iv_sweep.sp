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

* PAD RAMPED SLOWLY UP AND BACK DOWN
* The transient starts from the operating point at the first voltage; a .dc sweep of this netlist
* takes gmin stepping at every point
vpad {pad_node} 0 pwl({ramp})

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop} 0 {max_step}
let ipad = -i(vpad)
{measures}
quit
.endc
.end
