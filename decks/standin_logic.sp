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

* WALKED PINS
* Each tri-state state is held for two windows: the data input low while PAD is pulled high,
* then high while PAD is pulled low
{walked_pins}

* PULLS
* The pad pull starts only after the power-up: pulled high from time zero, the undecided latches
* of the extracted netlist stall the transient at its first steps
vpull pull 0 {pull_wave}
rpull pull {pad_node} {pad_pull_ohm}
rtie_hi {tie_high_node} 0 {tie_pull_ohm}
rtie_lo {tie_low_node} vtiepull {tie_pull_ohm}
vtiepull vtiepull 0 {pad_high}

xdut {ports} {cell}

.control
tran 5e-11 {stop}
{measures}
quit
.endc
.end
