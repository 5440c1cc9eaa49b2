* generated network rlc_close_bands, a series 0.5 ohm, 1e-09 H and 1e-09 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt rlc_close_bands high low
r1 high n1 0.5
l1 n1 n2 1e-09
c1 n2 low 1e-09
.ends rlc_close_bands
