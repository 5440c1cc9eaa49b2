* generated network rlc_10n, a series 0.1 ohm, 1e-09 H and 1e-08 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt rlc_10n high low
r1 high n1 0.1
l1 n1 n2 1e-09
c1 n2 low 1e-08
.ends rlc_10n
