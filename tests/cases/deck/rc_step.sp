rc step {label}
v1 in 0 pulse(0 {vdd} 1n 1p 1p {width} {period})
r1 in out {r}
c1 out 0 {c}
.control
tran 1p {stop}
meas tran tpr trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
.endc
.end
