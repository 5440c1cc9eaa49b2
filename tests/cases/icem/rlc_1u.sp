* generated network rlc_1u, a series 0.01 ohm, 2e-10 H and 1e-06 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt rlc_1u high low
r1 high n1 0.01
l1 n1 n2 2e-10
c1 n2 low 1e-06
.ends rlc_1u
