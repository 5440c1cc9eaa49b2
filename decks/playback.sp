* {title}
.option method=gear reltol=1e-3

* BEHAVIOURAL MODEL FROM THE WRITTEN FILE
{subcircuit}
vvdd vdd 0 {vdd}
xbuffer pad vdd 0 {model}

* THE UNSEEN LOAD
{load}

* THE TABLES AT EACH DRIVER STATE, HELD AT THE SWEPT VOLTAGE; each source's current flows into its PAD
* (one deck runs the transient into the load, another the DC sweep)
vsweep sweep 0 0
vone one 0 1
vzero zero 0 0
vhigh sweep pad_high 0
xhigh pad_high vdd 0 one zero {tables}
vlow sweep pad_low 0
xlow pad_low vdd 0 zero one {tables}
vtri sweep pad_tri 0
xtri pad_tri vdd 0 zero zero {tables}

.control
save {saved}
{analysis}
{measures}
quit
.endc
.end
