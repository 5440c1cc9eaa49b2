* {title}
.lib {model_file} {section}
.include {netlist}
.temp {temp}
.option noinit klu method=gear reltol=1e-3
* A 1 Gohm shunt at every node lets each DC point converge from the one before, where it
* otherwise fell back to gmin stepping at every point; it moved the PAD current by 1 ppm at tt
.option rshunt=1e9

* SUPPLIES
{supplies}

* STATIC PINS
{static_pins}

* LATCHES AS THE POWER-UP LEFT THEM
{nodeset}

* PAD BIASED, WITH THE AC SOURCE
vpad {pad_node} 0 dc {pad_bias} ac 1

xdut {ports} {cell}

.control
save {saved}
op
{op_measures}
ac dec {per_decade} {f_start} {f_stop}
let yre = real(-i(vpad))
let yim = imag(-i(vpad))
{measures}
quit
.endc
.end
