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

* DATA INPUT AND FIXTURE
vstim {input_node} 0 pwl({stimulus})
rfixture {pad_node} fixture {r_fixture}
vfixture fixture 0 {v_fixture}

xdut {ports} {cell}

.control
save {saved}
tran {step} {stop} 0 {max_step}
let ivddio = -i({vddio_source})
{measures}
quit
.endc
.end
