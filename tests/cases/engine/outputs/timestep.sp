rc driving a switch too stiff to converge
v1 in 0 pulse(0 1 1n 1p 1p 40n 80n)
r1 in out 1k
c1 out 0 1p
b1 x 0 v = v(out) > 0.5 ? 1e6 : -1e6
r2 x 0 1
.options reltol=1e-12 abstol=1e-20 vntol=1e-20 trtol=1e-6 itl4=2
.control
tran 1p 10n
meas tran tpr trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
