rc from a corner library
.LIB "{models}/corners.lib" {corner}
v1 in 0 pulse(0 1 1n 1p 1p 40n 80n)
x1 in out rcnet
.control
tran 1p 10n
meas tran tpr trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
