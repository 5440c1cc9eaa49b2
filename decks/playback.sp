* {title}
.option method=gear reltol=1e-3

* BEHAVIOURAL MODEL FROM THE WRITTEN FILE
{subcircuit}
vvdd vdd 0 {vdd}
xbuffer pad vdd 0 {model}

* THE UNSEEN LOAD
{load}

.control
save {saved}
tran {step} {stop} 0 {max_step}
{measures}
quit
.endc
.end
