* typical rc network, 1 ns
.subckt rcnet in out
r1 in out 1k
c1 out 0 1p
.ends rcnet
