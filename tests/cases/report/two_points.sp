rc deck of two points, the second of which never crosses its level
v1 in 0 pulse(0 1 1n 1p 1p 40n 80n)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 10n
meas tran p0_tpr trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran p1_tpr trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.endc
.end
