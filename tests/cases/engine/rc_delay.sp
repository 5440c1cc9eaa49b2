rc delay
v1 in 0 pulse(0 1 1n 1p 1p 40n 80n)
r1 in out {r}
c1 out 0 {c}
.control
tran 1p {stop}
meas tran tpr trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
