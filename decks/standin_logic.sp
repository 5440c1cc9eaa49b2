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

* DRIVEN INPUT OPPOSES EACH PULL
vdata {data_node} 0 pwl(0 0 {second_window} 0 {second_window_ramp} {data_high})

* PULLS
* The pad pull starts only after the power-up: pulled high from time zero, the undecided latches
* of the extracted netlist stall the transient at its first steps
vpull pull 0 pwl(0 0 {first_window} 0 {first_window_ramp} {pad_high} {second_window} {pad_high} {second_window_ramp} 0)
rpull pull {pad_node} {pad_pull_ohm}
rtie_hi {tie_high_node} 0 {tie_pull_ohm}
rtie_lo {tie_low_node} vtiepull {tie_pull_ohm}
vtiepull vtiepull 0 {pad_high}

xdut {ports} {cell}

.control
tran 5e-11 {stop}
meas tran pad_pulled_high find v({pad_node}) at={first_sample}
meas tran pad_pulled_low find v({pad_node}) at={second_sample}
meas tran tie_high find v({tie_high_node}) at={second_sample}
meas tran tie_low find v({tie_low_node}) at={second_sample}
quit
.endc
.end
