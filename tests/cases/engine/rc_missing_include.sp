rc with a missing model file
.include "no_such_models.spice"
v1 in 0 pulse(0 1 1n 1p 1p 40n 80n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran tpr trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
