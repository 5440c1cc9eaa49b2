* generated network source_z1, a series 0.1 ohm and 2e-09 H, written by ixems icem-networks from the sample's [[network]] entry
.subckt source_z1 high low
r1 high n1 0.1
l1 n1 low 2e-09
.ends source_z1
