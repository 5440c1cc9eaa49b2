* fast rc network, 0.5 ns
.subckt rcnet in out
r1 in out 500
c1 out 0 1p
.ends rcnet
