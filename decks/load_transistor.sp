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

* DATA INPUT AND THE UNSEEN LOAD
vstim {input_node} 0 pwl({stimulus})
{load}

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop} 0 {max_step}
{measures}
quit
.endc
.end
