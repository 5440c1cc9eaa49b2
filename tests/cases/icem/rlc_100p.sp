* generated network rlc_100p, a series 1 ohm, 5e-09 H and 1e-10 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt rlc_100p high low
r1 high n1 1
l1 n1 n2 5e-09
c1 n2 low 1e-10
.ends rlc_100p
